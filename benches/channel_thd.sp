* channel_thd: distortion at 618 Hz and 400 mVpp output
* ==============================================================================
* channel_thd.sp    Tone set for 400 mVpp at OUT, then 7 periods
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
* small-signal gain at 618 Hz sets the first tone for 400 mVpp out
ac lin 3 608 628
meas ac gain find vm(out) at=618
let amplitude = 0.2/gain
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 618 ]

* One large-signal pass corrects the tone for Gm compression. It starts
* from the operating point, and the band-pass settles with tau = 2Q/w0 =
* 0.73 ms, 0.45 of a period, so the fundamental is read over the fourth
* period, 6.7 tau in, where the start has decayed to 1.3e-3 of itself. The
* fundamental, not the peak-to-peak swing, is what out_mvpp reports.
tran 4u 6.4725m 0 10u
let in_phase = v(out)*sin(2*pi*618*time)
let quadrature = v(out)*cos(2*pi*618*time)
meas tran sine_part integ in_phase from=4.8544m to=6.4725m
meas tran cosine_part integ quadrature from=4.8544m to=6.4725m
let fundamental_vpp = 4*618*sqrt(sine_part^2 + cosine_part^2)
let amplitude = $tone*0.4/fundamental_vpp
let tone_mvpp = 2e3*amplitude
echo "tone_mvpp = $&tone_mvpp"
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 618 ]

* The measured run starts again from the operating point at the corrected
* tone, and measure.thd reads its last 3 periods after 4 (8.9 tau, 1.4e-4).
* A resume of the first run after the alter, as this deck once did, failed
* with 'Timestep too small' at tt, 0 C on ch2 once the operating point was
* solved from first guesses. The step is held to 10 us, 162 points a
* period: the figure scatters by about 2 % with the step (on ch2 of the
* bank at tt, 0.3752, 0.3701, 0.3775 and 0.3682 % at the equivalents of
* 2.5, 5, 10 and 20 us), so no finer step was kept.
tran 4u 11.3269m 0 10u
wrdata channel_thd.txt v(out)
.endc
.end
