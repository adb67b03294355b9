* bank_ac: small-signal response from IN to the three outputs of the bank
* ==============================================================================
* bank_ac.sp    Centre frequency, gain and pass band of every channel
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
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

* signal and analog ground through the source resistance
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0 ac 1
rsi in_src in 10k
rsc vcm_src vcm 10k

* bank and its loads
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out0 out1 out2 vdd 0 bank
cload0 out0 0 1p
cload1 out1 0 1p
cload2 out2 0 1p

.control
ac dec 200 20 20k
wrdata bank_ac.txt vm(out0) vm(out1) vm(out2)

* load of the three channels at IN, from the current through rsi
let yin = (v(in_src) - v(in))/10k/v(in)
let cin = imag(yin)/(2*pi*frequency)
let gin = real(yin)
meas ac in_cap_f find cin at=618
meas ac in_conductance_s find gin at=618
let in_cap_pf = in_cap_f*1e12
let in_conductance_ns = in_conductance_s*1e9
echo "in_cap_pf = $&in_cap_pf"
echo "in_conductance_ns = $&in_conductance_ns"
.endc
.end
