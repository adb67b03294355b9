* bank_thd_ch1: distortion of ch1 at 309 Hz and 400 mVpp output
* ==============================================================================
* bank_thd_ch1.sp    Tone set for 400 mVpp at OUT, then 13 periods
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota_ch1.spice
.include $ROOT/circuits/ota_f0_ch1.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice
.include $ROOT/circuits/intcap_ch1.spice
.include $ROOT/circuits/biquad_ch1.spice
.include $ROOT/circuits/channel_ch1.spice
.include $ROOT/benches/code.sp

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
* small-signal gain at 309 Hz sets the tone for 400 mVpp out
ac lin 3 304.1 313.9
meas ac gain find vm(out) at=309
let amplitude = 0.2/gain
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 309 ]

* As in channel_thd, with every time scaled to the period of 309 Hz: one
* large-signal pass sets the tone from the swing of periods 7 and 8, and the
* run resumes for the 10 periods that measure.thd reads.
* The step is held to 20 us, 162 points a period, half as many as channel_thd
* takes: on ch2 at tt the figure was 0.3752, 0.3701, 0.3775 and 0.3682 % at
* 10, 20, 40 and 80 us, so it scatters by about 2 % with the step and grows
* no closer with a finer one.
stop when time = 25.88m
tran 8u 68m 0 20u
meas tran swing pp v(out) from=19.42m to=25.88m
let amplitude = $tone*0.4/swing
let tone_mvpp = 2e3*amplitude
echo "tone_mvpp = $&tone_mvpp"
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 309 ]
resume
wrdata bank_thd_ch1.txt v(out)
.endc
.end
