* ==============================================================================
* guess.sp    First guesses for the operating point
* ==============================================================================
* From 0 V, Newton misses the operating point of the OTAs' series stacks and
* dynamic gmin stepping takes about 5000 iterations. From first guesses at
* each OTA's sources (s1, s2), diodes (da, db) and PMOS diode (c), the bias
* bank's switch nodes and the buffer's output it converges in about 20, to
* the same tolerances, and a guess that is too far only brings the gmin
* stepping back. Newton needs the sources and c closest: their guesses lie
* within 60 mV of the solution at every corner of the specification, with
* the supply standing in for the process, slow at 1.7 V and fast at 1.9 V.
* c is VDD less the VSG of the PMOS diode, which carries a half and a quarter
* of ch0's current in ch1 and ch2, and the cascodes' sources (kb, kc, qd, qo)
* sit a few UT into saturation of the stacks below them. A switch node is at
* VDD for a 0 bit and at VSS for a 1.

.param guess_source={vcm + 0.706 - 0.81*(vdd - 1.8) - 0.75*(vdd - 1.8)*(vdd - 1.8)}
.param guess_diode={vcm + 0.04}
.param guess_mirror_ch0={0.469 + 1.2*(vdd - 1.8)}
.param guess_mirror_ch1={guess_mirror_ch0 + 0.116}
.param guess_mirror_ch2={guess_mirror_ch0 + 0.115}
.param guess_ncascode_ch0=0.175
.param guess_ncascode_ch1=0.195
.param guess_ncascode_ch2=0.175
.param guess_pcascode_ch0={1.076 + 0.42*(vdd - 1.8)}
.param guess_pcascode_ch1={guess_pcascode_ch0 + 0.064}
.param guess_pcascode_ch2={guess_pcascode_ch0 + 0.032}
.param guess_bias={0.55 + 1.1*(vdd - 1.8)}
.param guess_buffer={vcm + 0.28 - 0.87*(vdd - 1.8)}
