* ==============================================================================
* channel.spice    Band-pass channel with bias and output buffer
* ==============================================================================

.subckt channel in vcm iref out vdd vss

xbias   iref vdd vss bias
xbiquad in vcm bp lp iref vdd vss biquad
xbuffer bp out iref vdd vss buffer

.ends channel
