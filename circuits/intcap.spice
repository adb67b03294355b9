* ==============================================================================
* intcap.spice    Integrating capacitor with its series resistor
* ==============================================================================

.subckt intcap top vss

* series resistor: 7 segments of 48 kOhm, 0.34 MOhm, whose phase advance of wRC = 0.038 rad
* at f0 cancels the mirror-pole lag of the integrating OTA, so Q and the centre gain hold;
* l set to centre Q between the top code at slow, 70 C and the bottom code at fast, 0 C
xr_1 top r_1 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr_2 r_1 r_2 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr_3 r_2 r_3 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr_4 r_3 r_4 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr_5 r_4 r_5 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr_6 r_5 r_6 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr_7 r_6 plate vss sky130_fd_pr__res_high_po w=0.35 l=47

* 15 MIM units of 31.15 x 31.15 um, 29.5 pF, top plate toward the resistor
xc_1 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_2 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_3 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_4 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_5 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_6 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_7 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_8 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_9 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_10 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_11 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_12 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_13 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_14 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xc_15 plate vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15

.ends intcap
