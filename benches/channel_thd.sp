* channel_thd: distortion at 618 Hz and 400 mVpp output
* ==============================================================================
* channel_thd.sp    Tone set for 400 mVpp at OUT, then 6 periods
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

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 100n

* tone through the source resistance, amplitude set below
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0 ac 1 sin(0 0.2 618)
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel
cload out 0 1p

.save v(out)

.control
* small-signal gain at 618 Hz sets the tone for 400 mVpp out
ac lin 3 608 628
meas ac gain find vm(out) at=618
let amplitude = 0.2/gain
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 618 ]

* One large-signal pass corrects the tone for Gm compression. The run
* starts from the operating point, and the band-pass settles with
* tau = 2Q/w0 = 0.72 ms, so the swing is read over periods 4 and 5 (11 tau
* in). The run then stops, takes the corrected tone and resumes, in place of
* a second run from the operating point. The correction moves the output by
* a few per cent, which has decayed to 1e-3 of itself after the 3 periods
* (6.8 tau) before the 3 periods that measure.thd reads, 18 tau from the
* start. The step is held to 10 us, 162 points a period.
* This schedule of 11 periods replaced one of 21 at 5 us (swing over periods
* 7 and 8, ten periods read). On the 34 records of that schedule in a CI run
* the swing over periods 4 and 5 lay within 0.13 % of that over 7 and 8, and
* THD over five periods within 0.05 % of that over ten. On the records of a
* CI run at five periods, three gave THD within 0.06 % of five here and
* within 0.29 % in the bank's lower channels. Run whole at fast and
* slow, it gave 0.6039 against 0.5981 % at fast, 0 C and 1.7369 against
* 1.7376 % at the top code at slow, 70 C and VCM 0.55 V, and every other
* figure within 1 %, at about half the CPU time. The figure scatters by about
* 2 % with the step (on ch2 of the bank at tt, 0.3752, 0.3701, 0.3775 and
* 0.3682 % at the equivalents of 2.5, 5, 10 and 20 us), so no finer step
* was kept.
stop when time = 8.091m
tran 4u 17.8m 0 10u
meas tran swing pp v(out) from=4.854m to=8.091m
let amplitude = $tone*0.4/swing
let tone_mvpp = 2e3*amplitude
echo "tone_mvpp = $&tone_mvpp"
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 618 ]
resume
wrdata channel_thd.txt v(out)
.endc
.end
