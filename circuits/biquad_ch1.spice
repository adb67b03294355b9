* ==============================================================================
* biquad_ch1.spice    Two-integrator OTA-C band-pass of ch1, 309 Hz
* ==============================================================================

.subckt biquad_ch1 in vcm bp lp vbp vdd vss

* input and damping, equal cells so the centre gain is 1
xin in  vcm bp vbp vdd vss ota_ch1
xq  vcm bp  bp vbp vdd vss ota_ch1

* loop integrators, 1.4 times Gm, so Q = 1.4
xlp bp  vcm lp vbp vdd vss ota_f0_ch1
xfb vcm lp  bp vbp vdd vss ota_f0_ch1

* C1 at BP and C2 at LP, each with its series resistor; C2 is the larger,
* because BP carries two OTA inputs to LP's one
xc1 bp vss intcap_ch1_bp
xc2 lp vss intcap_ch1_lp

* estimated wire loads until the bank is drawn, those of ch0's drawn macro
cwire_bp bp vss 103f
cwire_lp lp vss 65f

.ends biquad_ch1
