* ==============================================================================
* channel.spice    Band-pass channel with bias and output buffer
* ==============================================================================

.subckt channel in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd vss

xbias   iref trim0 trim1 trim2 trim3 trim4 vdd vss bias
xbiquad in vcm bp lp iref vdd vss biquad
xbuffer bp out iref vdd vss buffer

.ends channel
