* bank_thd_ch2: distortion of ch2 at 154.5 Hz and 400 mVpp output
* ==============================================================================
* bank_thd_ch2.sp    Tone set for 400 mVpp at OUT, then 6 periods
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota_ch2.spice
.include $ROOT/circuits/ota_f0_ch2.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice
.include $ROOT/circuits/intcap_ch2_bp.spice
.include $ROOT/circuits/intcap_ch2_lp.spice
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
* As in channel_thd, with every time scaled to the period of 154.5 Hz: one
* large-signal pass sets the tone from the swing of periods 4 and 5, and the
* run resumes for the 3 periods that measure.thd reads. The first pass
* starts from the nominal tone of 400 mVpp, as the centre gain is within
* 1 dB, in place of channel_thd's AC run, which cost a second operating
* point (on ch2 at tt, in the 21-period schedule that channel_thd names,
* 0.3692 % and 400.38 mVpp against 0.3775 % and 399.60 mVpp with it, at 89 %
* of the time).
* The step is held to 40 us, 162 points a period as in channel_thd, which
* gives the reason.
set tone = 0.2
stop when time = 32.364m
tran 16u 71.2m 0 40u
meas tran swing pp v(out) from=19.416m to=32.364m
let amplitude = $tone*0.4/swing
let tone_mvpp = 2e3*amplitude
echo "tone_mvpp = $&tone_mvpp"
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 154.5 ]
resume
wrdata bank_thd_ch2.txt v(out)
.endc
.end
