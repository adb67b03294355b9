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

* C1 at BP and C2 at LP, equal, each with its series resistor
xc1 bp vss intcap
xc2 lp vss intcap

.ends biquad
