* model channel: small-signal response of the transistor channel
* ==============================================================================
* channel.sp    Channel AC at the model's corner
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vcm=0.50
.param code=17
.include $ROOT/circuits/biquad.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/code.sp
.include $ROOT/benches/guess.sp
.include $ROOT/benches/guess_channel.sp

* supply and reference
vdd vdd 0 {vdd}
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
ac dec 200 50 20k
wrdata model_channel.txt vm(out)
.endc
.end
