* ==============================================================================
* biquad_ch2.spice    Two-integrator OTA-C band-pass of ch2, 154.5 Hz
* ==============================================================================

.subckt biquad_ch2 in vcm bp lp vbp vdd vss

* input and damping, equal cells so the centre gain is 1
xin in  vcm bp vbp vdd vss ota_ch2
xq  vcm bp  bp vbp vdd vss ota_ch2

* loop integrators, 1.4 times Gm, so Q = 1.4
xlp bp  vcm lp vbp vdd vss ota_f0_ch2
xfb vcm lp  bp vbp vdd vss ota_f0_ch2

* C1 at BP and C2 at LP, each with its series resistor; C2 is the larger,
* because BP carries two OTA inputs to LP's one
xc1 bp vss intcap_ch2_bp
xc2 lp vss intcap_ch2_lp

* estimated wire loads until the bank is drawn, those of ch0's drawn macro
cwire_bp bp vss 103f
cwire_lp lp vss 65f

.ends biquad_ch2
