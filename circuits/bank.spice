* ==============================================================================
* bank.spice    Three channels an octave apart on one bias bank
* ==============================================================================
* The tails of ch1 and ch2 have 2 and 4 times the segments of ch0's on the
* same VBP, so the one diode of the bias bank divides IREF for all three, and
* the trim code scales every channel alike.

.subckt bank in vcm iref trim0 trim1 trim2 trim3 trim4 out0 out1 out2 vdd vss

* shared bias
xbias iref trim0 trim1 trim2 trim3 trim4 vdd vss bias

* ch0, 618 Hz
xbiquad0 in vcm bp0 lp0 iref vdd vss biquad
xbuffer0 bp0 out0 iref vdd vss buffer

* ch1, 309 Hz
xbiquad1 in vcm bp1 lp1 iref vdd vss biquad_ch1
xbuffer1 bp1 out1 iref vdd vss buffer

* ch2, 154.5 Hz
xbiquad2 in vcm bp2 lp2 iref vdd vss biquad_ch2
xbuffer2 bp2 out2 iref vdd vss buffer

.ends bank
