* channel_noise: output noise from 100 to 1250 Hz
* ==============================================================================
* channel_noise.sp    Integrated output noise from .noise
* ==============================================================================

* no KLU here, as ngspice runs no noise analysis with it
.option num_threads=1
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

* quiet input through the source resistance
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0 ac 1
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel
cload out 0 1p

.control
* A linear sweep ends exactly at 1250 Hz, which a decade sweep does not.
noise v(out) vsig lin 1151 100 1250
setplot noise1
wrdata channel_noise.txt onoise_spectrum
* The band is integrated here from the written spectrum, 1 Hz apart, by the
* trapezoidal rule. ngspice's own onoise_total gave NaN at slow, 70 C, where
* its power-law integral of one bias segment's drain-resistor noise fails;
* the spectrum itself is finite. At the five other corners and temperatures
* of the same run both give the same figure to 0.001 uVrms (97.513 against
* 97.513 at fast, 0 C), and 102.746 uVrms at slow, 70 C.
let vn_band = integ(onoise_spectrum*onoise_spectrum)
let vn_uvrms = sqrt(vn_band[length(vn_band)-1])*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
