* ==============================================================================
* channel_ch1.spice    ch1 alone, with its own bias and output buffer
* ==============================================================================
* In the bank ch1 shares the bias bank and IN with the other channels. This
* subcircuit holds it alone for the benches of its own rows.

.subckt channel_ch1 in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd vss

xbias   iref trim0 trim1 trim2 trim3 trim4 vdd vss bias
xbiquad in vcm bp lp iref vdd vss biquad_ch1
xbuffer bp out iref vdd vss buffer

.ends channel_ch1
