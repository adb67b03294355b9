* channel_headroom: f0 at 1.65 and 1.8 times the nominal tail current
* ==============================================================================
* channel_headroom.sp    Centre frequency beyond the top code
* ==============================================================================
* At the top code the tails take IREF * 9/21 against 9/35 at the nominal
* code, so 99 nA gives 1.65 and 108 nA 1.8 times the nominal tail current.

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=31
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
vdd vdd 0 {vdd}
iref iref 0 99n

* signal and analog ground through the source resistance
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0 ac 1
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel
cload out 0 1p

.control
ac dec 200 50 20k
wrdata headroom_165.txt vm(out)
alter iref dc = 108n
ac dec 200 50 20k
wrdata headroom_180.txt vm(out)
.endc
.end
