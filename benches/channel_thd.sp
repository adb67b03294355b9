* channel_thd: distortion at 618 Hz and 400 mVpp output
* ==============================================================================
* channel_thd.sp    Tone set for 400 mVpp at OUT, then 13 periods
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
* tau = 2Q/w0 = 0.72 ms, so the swing is read over periods 7 and 8 (18 tau
* in). The run then stops, takes the corrected tone and resumes, in place of
* a second run from the operating point. The correction moves the output by
* a few per cent, which has decayed to 1e-3 of itself after the 3 periods
* (6.8 tau) before the 10 periods that measure.thd reads. Against the two
* runs of 8 and 16 periods the figure is unchanged, 0.6112 % and 400.32 mVpp
* at fast, 0 C, VCM 0.50 V on the extracted cells (the same cells run
* through both decks), at 85 % of the CPU time.
* The step is held to 10 us, 162 points a period. Against 5 us the figure
* moved from 0.5981 to 0.6040 % at fast, 0 C and from 1.1459 to 1.1467 % at
* the top code at slow, 70 C and VCM 0.45 V, within the 2 % by which it
* scatters with the step (ch2 of the bank at tt gave 0.3752, 0.3701, 0.3775
* and 0.3682 % at the equivalents of 2.5, 5, 10 and 20 us), and the run takes
* half the steps.
stop when time = 12.94m
tran 4u 34.0m 0 10u
meas tran swing pp v(out) from=9.71m to=12.94m
let amplitude = $tone*0.4/swing
let tone_mvpp = 2e3*amplitude
echo "tone_mvpp = $&tone_mvpp"
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 618 ]
resume
wrdata channel_thd.txt v(out)
.endc
.end
