* channel_thd_level: distortion at 618 Hz against the output level
* ==============================================================================
* channel_thd_level.sp    Tone set for out_mvpp at OUT, then 25 periods
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.param out_mvpp=400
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

* target level, carried into the control section
.csparam level_vpp={out_mvpp/1000}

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
set level = $&level_vpp

* small-signal gain at 618 Hz sets the first tone
ac lin 3 608 628
meas ac gain find vm(out) at=618
let amplitude = 0.5*$level/gain
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 618 ]

* one large-signal pass corrects the tone for Gm compression
tran 2u 24.27m 0 5u
meas tran swing pp v(out) from=21.04m to=24.27m
let amplitude = $tone*$level/swing
let tone_mvpp = 2e3*amplitude
echo "tone_mvpp = $&tone_mvpp"
set tone = $&amplitude
alter @vsig[sin] = [ 0 $tone 618 ]
tran 2u 40.45m 0 5u
wrdata channel_thd_level.txt v(out)
.endc
.end
