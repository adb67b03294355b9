* bank_psrr: supply rejection from VDD to the three outputs of the bank
* ==============================================================================
* bank_psrr.sp    Signal and supply gain to each output, IN quiet for the latter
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
vdd vdd 0 dc {vdd} ac 0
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
* The signal run is kept in plot ac1 while the supply is driven.
ac dec 200 20 20k
let signal0 = vm(out0)
let signal1 = vm(out1)
let signal2 = vm(out2)

alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 200 20 20k
let supply0 = vm(out0)
let supply1 = vm(out1)
let supply2 = vm(out2)
wrdata bank_psrr.txt ac1.signal0 supply0 ac1.signal1 supply1 ac1.signal2 supply2
.endc
.end
