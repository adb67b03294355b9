* ==============================================================================
* biquad.spice    Two-integrator OTA-C band-pass
* ==============================================================================

.subckt biquad in vcm bp lp vbp vdd vss

* input and damping, equal cells so the centre gain is 1
xin in  vcm bp vbp vdd vss ota
xq  vcm bp  bp vbp vdd vss ota

* loop integrators, 1.4 times Gm, so Q = 1.4
xlp bp  vcm lp vbp vdd vss ota_f0
xfb vcm lp  bp vbp vdd vss ota_f0

* series resistors: 0.42 MOhm, whose phase advance of wRC = 0.045 rad at f0 cancels the
* mirror-pole lag of the integrators, so Q and the centre gain hold
xr1_1 bp r1_1 vss sky130_fd_pr__res_high_po w=0.35 l=113
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=0.35 l=113
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=0.35 l=113
xr1_4 r1_3 bpc vss sky130_fd_pr__res_high_po w=0.35 l=113
xr2_1 lp r2_1 vss sky130_fd_pr__res_high_po w=0.35 l=113
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=0.35 l=113
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=0.35 l=113
xr2_4 r2_3 lpc vss sky130_fd_pr__res_high_po w=0.35 l=113

* C1 at BP: 15 MIM units of 30.2 x 30.2 um, 27.5 pF, top plate toward the node
xc1_1 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_2 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_3 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_4 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_5 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_6 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_7 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_8 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_9 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_10 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_11 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_12 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_13 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_14 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc1_15 bpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22

* C2 at LP: matched to C1
xc2_1 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_2 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_3 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_4 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_5 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_6 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_7 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_8 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_9 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_10 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_11 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_12 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_13 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_14 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22
xc2_15 lpc vss sky130_fd_pr__cap_mim_m3_1 w=30.22 l=30.22

* wire loads, estimated
cw_bp bp vss 30f
cw_lp lp vss 20f

.ends biquad
