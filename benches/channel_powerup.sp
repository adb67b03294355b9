* channel_powerup: output tone from a power-up with the tone present
* ==============================================================================
* channel_powerup.sp    Power-up from 0 V under a 100 mVpp tone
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

* 100 mVpp at 618 Hz from the start, through the source resistance
vcm vcm_src 0 pwl(0 0 100u {vcm})
vsig in_src vcm_src dc 0 sin(0 0.05 618 0)
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel
cload out 0 1p

.save v(out)

.control
* Every node starts at 0 V (uic), as in channel_tran. The last 10 of the 24
* periods give the final amplitude.
tran 20u 38.835m 0 20u uic
wrdata channel_powerup.txt v(out)
.endc
.end
