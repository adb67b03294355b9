* bank_crosstalk: a tone at one channel's centre, read at all three outputs
* ==============================================================================
* bank_crosstalk.sp    Tone for 400 mVpp at its channel, every output recorded
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.param tone=618
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/ota_f0.spice
.include $ROOT/circuits/ota_ch1.spice
.include $ROOT/circuits/ota_f0_ch1.spice
.include $ROOT/circuits/ota_ch2.spice
.include $ROOT/circuits/ota_f0_ch2.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice
.include $ROOT/circuits/intcap.spice
.include $ROOT/circuits/intcap_ch1_bp.spice
.include $ROOT/circuits/intcap_ch1_lp.spice
.include $ROOT/circuits/intcap_ch2_bp.spice
.include $ROOT/circuits/intcap_ch2_lp.spice
.include $ROOT/circuits/biquad.spice
.include $ROOT/circuits/biquad_ch1.spice
.include $ROOT/circuits/biquad_ch2.spice
.include $ROOT/circuits/bank.spice
.include $ROOT/benches/code.sp
.include $ROOT/benches/guess.sp
.include $ROOT/benches/guess_bank.sp

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 100n

* tone through the source resistance, amplitude set below
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0 ac 1 sin(0 0.2 {tone})
rsi in_src in 10k
rsc vcm_src vcm 10k

* bank and its loads
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out0 out1 out2 vdd 0 bank
cload0 out0 0 1p
cload1 out1 0 1p
cload2 out2 0 1p

.save v(out0) v(out1) v(out2)

.control
* small-signal gain of every channel at the tone; the channel centred on it
* has the largest, gmax (gt names an operator), and the tone is set for
* 400 mVpp there
let hz = @vsig[sin][2]
let below = 0.99*hz
let above = 1.01*hz
ac lin 3 $&below $&above
meas ac g0 find vm(out0) at=$&hz
meas ac g1 find vm(out1) at=$&hz
meas ac g2 find vm(out2) at=$&hz
let gmax = g0
if g1 > gmax
  let gmax = g1
end
if g2 > gmax
  let gmax = g2
end
let amplitude = 0.2/gmax
let tone_mvpp = 2e3*amplitude
echo "gain_ch0 = $&g0"
echo "gain_ch1 = $&g1"
echo "gain_ch2 = $&g2"
echo "tone_mvpp = $&tone_mvpp"
alter @vsig[sin] = [ 0 $&amplitude $&hz ]

* 30 ms, ten times ch2's settling time constant, then ten periods read,
* 162 points a period as in channel_thd
let stop = 30m + 10/hz
let step = 1/(162*hz)
let first = step/2.5
tran $&first $&stop 0 $&step
wrdata bank_crosstalk.txt v(out0) v(out1) v(out2)
.endc
.end
