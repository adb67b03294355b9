* channel_pins: small-signal load of the IN and VCM pins
* ==============================================================================
* channel_pins.sp    Admittance into IN and VCM at 618 Hz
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

* IN and VCM from their own sources, each through the source resistance
vin in_src 0 dc {vcm} ac 1
vcm vcm_src 0 dc {vcm} ac 0
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel
cload out 0 1p

.control
* The pin current is the drop across its source resistor. Each pin is driven
* in turn while the other sits quiet on its own 10 kOhm.
ac lin 1 618 618
let y_in = (v(in_src) - v(in))/10k/v(in)
let g_in = real(y_in)
let c_in = imag(y_in)/(2*pi*frequency)
let in_cap_ff = c_in*1e15
let in_cond_ps = g_in*1e12
echo "in_cap_ff = $&in_cap_ff"
echo "in_cond_ps = $&in_cond_ps"

alter @vin[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 618 618
let y_vcm = (v(vcm_src) - v(vcm))/10k/v(vcm)
let g_vcm = real(y_vcm)
let c_vcm = imag(y_vcm)/(2*pi*frequency)
let vcm_cap_ff = c_vcm*1e15
let vcm_cond_ps = g_vcm*1e12
echo "vcm_cap_ff = $&vcm_cap_ff"
echo "vcm_cond_ps = $&vcm_cond_ps"
.endc
.end
