* channel_op: DC levels of the channel and its pins
* ==============================================================================
* channel_op.sp    DC levels of BP, LP, OUT and the IREF pin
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

* supply, reference and analog ground rise together from 0 V
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
iref iref 0 dc 100n pwl(0 0 100u 100n)
vcm vcm_src 0 dc {vcm} pwl(0 0 100u {vcm})

* quiet input through the source resistance
vsig in_src vcm_src dc 0
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel
cload out 0 1p

.save v(in) v(vcm) v(in_src) v(vcm_src) v(iref) v(out) v(xdut.bp) v(xdut.lp)

.control
* The operating point is kept for comparison only, and it is taken at the
* sources' dc values, not at the start of their ramps. The levels are
* averaged over 8 to 10 ms of a power-up from 0 V (uic), because ngspice can
* fall back from a failed operating point to a transient one without saying so.
op
let op_bp_mv = v(xdut.bp)*1e3
let op_lp_mv = v(xdut.lp)*1e3
let op_shift_mv = (v(out) - v(xdut.bp))*1e3
let op_iref_mv = v(iref)*1e3
let in_dc_pa = (v(in_src) - v(in))/10k*1e12
let vcm_dc_pa = (v(vcm_src) - v(vcm))/10k*1e12
echo "op_bp_mv = $&op_bp_mv"
echo "op_lp_mv = $&op_lp_mv"
echo "op_shift_mv = $&op_shift_mv"
echo "op_iref_mv = $&op_iref_mv"
echo "in_dc_pa = $&in_dc_pa"
echo "vcm_dc_pa = $&vcm_dc_pa"

tran 20u 10m 0 20u uic
meas tran bp_late avg v(xdut.bp) from=8m to=10m
meas tran lp_late avg v(xdut.lp) from=8m to=10m
meas tran out_late avg v(out) from=8m to=10m
meas tran iref_late avg v(iref) from=8m to=10m
meas tran bp_early avg v(xdut.bp) from=6m to=8m
meas tran lp_early avg v(xdut.lp) from=6m to=8m
let bp_mv = bp_late*1e3
let lp_mv = lp_late*1e3
let out_mv = out_late*1e3
let shift_mv = (out_late - bp_late)*1e3
let iref_mv = iref_late*1e3
let bp_drift_mv = (bp_late - bp_early)*1e3
let lp_drift_mv = (lp_late - lp_early)*1e3
echo "bp_mv = $&bp_mv"
echo "lp_mv = $&lp_mv"
echo "out_mv = $&out_mv"
echo "shift_mv = $&shift_mv"
echo "iref_mv = $&iref_mv"
echo "bp_drift_mv = $&bp_drift_mv"
echo "lp_drift_mv = $&lp_drift_mv"
.endc
.end
