* bank_thd_ch1: distortion of ch1 at 309 Hz and 400 mVpp output
* ==============================================================================
* bank_thd_ch1.sp    Tone set for 400 mVpp at OUT, then 7 periods
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota_ch1.spice
.include $ROOT/circuits/ota_f0_ch1.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice
.include $ROOT/circuits/intcap_ch1_bp.spice
.include $ROOT/circuits/intcap_ch1_lp.spice
.include $ROOT/circuits/biquad_ch1.spice
.include $ROOT/circuits/channel_ch1.spice
.include $ROOT/benches/code.sp
.include $ROOT/benches/guess.sp
.include $ROOT/benches/guess_channel_ch1.sp

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 100n

* tone through the source resistance, amplitude set below
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0 ac 1 sin(0 0.2 309)
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel_ch1
cload out 0 1p

.save v(out)

.control
* As in channel_thd, with every time scaled to the period of 309 Hz: the AC
* gain sets the first tone, one large-signal pass corrects it from the
* fundamental over the fourth period, and a second run from the operating
* point settles for 4 periods before the 3 that measure.thd reads. The step
* is held to 20 us, 162 points a period as in channel_thd.

* small-signal gain at 309 Hz sets the first tone for 400 mVpp out
ac lin 3 304.1 313.9
meas ac gain find vm(out) at=309
let amplitude = 0.2/gain
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 309 ]

* large-signal pass
tran 8u 12.945m 0 20u
let in_phase = v(out)*sin(2*pi*309*time)
let quadrature = v(out)*cos(2*pi*309*time)
meas tran sine_part integ in_phase from=9.7087m to=12.945m
meas tran cosine_part integ quadrature from=9.7087m to=12.945m
let fundamental_vpp = 4*309*sqrt(sine_part^2 + cosine_part^2)
let amplitude = $tone*0.4/fundamental_vpp
let tone_mvpp = 2e3*amplitude
echo "tone_mvpp = $&tone_mvpp"
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 309 ]

* measured run
tran 8u 22.6537m 0 20u
wrdata bank_thd_ch1.txt v(out)
.endc
.end
