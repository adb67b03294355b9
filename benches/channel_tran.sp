* channel_tran: power-up, idle current and gain at 618 Hz
* ==============================================================================
* channel_tran.sp    Power-up from 0 V, then a 100 mVpp tone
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

* supply, reference and analog ground rise together from 0 V
vdd vdd 0 pwl(0 0 100u {vdd})
iref iref 0 pwl(0 0 100u 100n)

* 100 mVpp at 618 Hz from 10 ms, through the source resistance
vcm vcm_src 0 pwl(0 0 100u {vcm})
vsig in_src vcm_src dc 0 sin(0 0.05 618 10m)
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel
cload out 0 1p

.save v(in) v(out) i(vdd)

.control
* Every node starts at 0 V (uic), because an operating point at 0 V supply
* with the extracted cells leaves the solver at nanosecond steps. Twenty
* periods of tone follow the idle window, and the gain is taken over the
* last ten.
tran 20u 42.36m 0 20u uic
meas tran idd_avg avg i(vdd) from=6m to=10m
let idd_ua = (-idd_avg - 100n)*1e6
echo "idd_ua = $&idd_ua"
wrdata channel_tran.txt v(in) v(out)
.endc
.end
