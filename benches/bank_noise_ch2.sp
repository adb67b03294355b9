* bank_noise_ch2: output noise of ch2 from 25 to 312.5 Hz
* ==============================================================================
* bank_noise_ch2.sp    Integrated output noise from .noise
* ==============================================================================

* no KLU here, as ngspice runs no noise analysis with it
.option num_threads=1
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
.include $ROOT/benches/guess.sp
.include $ROOT/benches/guess_channel_ch2.sp

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 100n

* quiet input through the source resistance
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0 ac 1
rsi in_src in 10k
rsc vcm_src vcm 10k

* channel and its load
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out vdd 0 channel_ch2
cload out 0 1p

.control
* The linear sweep ends exactly at 312.5 Hz, 0.5 Hz apart.
noise v(out) vsig lin 576 25 312.5
setplot noise1
wrdata bank_noise_ch2.txt onoise_spectrum
* integrated here from the written spectrum, as in channel_noise
let vn_band = integ(onoise_spectrum*onoise_spectrum)
let vn_uvrms = sqrt(vn_band[length(vn_band)-1])*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
