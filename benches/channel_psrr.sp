* channel_psrr: supply rejection from VDD to OUT
* ==============================================================================
* channel_psrr.sp    Signal and supply gain to OUT, IN quiet for the latter
* ==============================================================================

.option num_threads=1
.param vcm=0.50
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/ota_f0.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice
.include $ROOT/circuits/intcap.spice
.include $ROOT/circuits/biquad.spice
.include $ROOT/circuits/channel.spice

* supply and reference
vdd vdd 0 dc {vdd} ac 0
iref iref 0 100n

* signal and analog ground through the source resistance
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0 ac 1
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref out vdd 0 channel
cload out 0 1p

.control
* The signal run is kept in plot ac1 while the supply is driven.
ac dec 200 50 20k
let signal = vm(out)

alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 200 50 20k
let supply = vm(out)
wrdata channel_psrr.txt ac1.signal supply
.endc
.end
