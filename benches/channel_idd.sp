* channel_idd: idle supply current from the operating point
* ==============================================================================
* channel_idd.sp    Supply current, IREF excluded, at a trim code
* ==============================================================================
* The transient starts from the operating point and averages the supply
* current over its last 2 ms, so a false operating point would show as a
* drift between the two halves, which is printed.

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
vdd vdd 0 {vdd}
iref iref 0 100n

* quiet input and analog ground through the source resistance
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel
cload out 0 1p

.save i(vdd)

.control
tran 20u 4m 0 20u
meas tran early avg i(vdd) from=2m to=3m
meas tran late avg i(vdd) from=3m to=4m
let idd_ua = (-late - 100n)*1e6
let idd_drift_na = (early - late)*1e9
echo "idd_ua = $&idd_ua"
echo "idd_drift_na = $&idd_drift_na"
.endc
.end
