* channel_psrr: supply rejection from VDD to OUT
* ==============================================================================
* channel_psrr.sp    Signal and supply gain to OUT, IN quiet for the latter
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/ota_f0.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice
.include $ROOT/circuits/intcap.spice
.include $ROOT/circuits/biquad.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/code.sp
.include $ROOT/benches/guess.sp
.include $ROOT/benches/guess_channel.sp

* supply and reference
vdd vdd 0 dc {vdd} ac 0
iref iref 0 100n

* signal and analog ground through the source resistance
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0 ac 1
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel
cload out 0 1p

.control
* The signal run is kept in plot ac1 while the supply is driven.
ac dec 200 20 20k
let signal = vm(out)
meas ac signal_618 find vm(out) at=618

alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 200 20 20k
let supply = vm(out)
meas ac supply_618 find vm(out) at=618
let rejection_618_db = 20*log10(ac1.signal_618/supply_618)
echo "rejection_618_db = $&rejection_618_db"
wrdata channel_psrr.txt ac1.signal supply
.endc
.end
