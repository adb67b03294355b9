* bank_thd_ch2: distortion of ch2 at 154.5 Hz and 400 mVpp output
* ==============================================================================
* bank_thd_ch2.sp    Tone set for 400 mVpp at OUT, then 13 periods
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota_ch2.spice
.include $ROOT/circuits/ota_f0_ch2.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice
.include $ROOT/circuits/intcap_ch2.spice
.include $ROOT/circuits/biquad_ch2.spice
.include $ROOT/circuits/channel_ch2.spice
.include $ROOT/benches/code.sp

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 100n

* tone through the source resistance, amplitude set below
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0 ac 1 sin(0 0.2 154.5)
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel_ch2
cload out 0 1p

.save v(out)

.control
* small-signal gain at 154.5 Hz sets the tone for 400 mVpp out
ac lin 3 152 157
meas ac gain find vm(out) at=154.5
let amplitude = 0.2/gain
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 154.5 ]

* As in channel_thd, with every time scaled to the period of 154.5 Hz: one
* large-signal pass sets the tone from the swing of periods 7 and 8, and the
* run resumes for the 10 periods that measure.thd reads.
* The step is held to 40 us, 162 points a period, half as many as channel_thd
* takes: on ch2 at tt the figure was 0.3752, 0.3701, 0.3775 and 0.3682 % at
* 10, 20, 40 and 80 us, so it scatters by about 2 % with the step and grows
* no closer with a finer one.
stop when time = 51.76m
tran 16u 136m 0 40u
meas tran swing pp v(out) from=38.84m to=51.76m
let amplitude = $tone*0.4/swing
let tone_mvpp = 2e3*amplitude
echo "tone_mvpp = $&tone_mvpp"
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 154.5 ]
resume
wrdata bank_thd_ch2.txt v(out)
.endc
.end
