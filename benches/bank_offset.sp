* bank_offset: input-referred offsets of the lower channels' OTAs
* ==============================================================================
* bank_offset.sp    Follower offsets at VCM, one mismatch sample
* ==============================================================================
* Each of the four OTAs of ch1 and ch2 is a unity-gain follower, loaded as in
* ota_offset. Every device has its own draw, so one run is one sample of all
* four.

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota_ch1.spice
.include $ROOT/circuits/ota_f0_ch1.spice
.include $ROOT/circuits/ota_ch2.spice
.include $ROOT/circuits/ota_f0_ch2.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/intcap_ch1_bp.spice
.include $ROOT/circuits/intcap_ch1_lp.spice
.include $ROOT/circuits/intcap_ch2_bp.spice
.include $ROOT/circuits/intcap_ch2_lp.spice
.include $ROOT/benches/code.sp

* supply and bias
vdd vdd 0 {vdd}
iref iref 0 100n
xbias iref trim0 trim1 trim2 trim3 trim4 vdd 0 bias

* analog ground through the source resistance
vcm vcm_src 0 {vcm}
rsc vcm_src vcm 10k

* followers, each loaded by its integrating capacitor and the next input
xota1 vcm out1 out1 iref vdd 0 ota_ch1
xnext1 out1 vcm nc1 iref vdd 0 ota_ch1
xint1 out1 0 intcap_ch1_bp

xf01 vcm outf1 outf1 iref vdd 0 ota_f0_ch1
xnextf1 outf1 vcm ncf1 iref vdd 0 ota_f0_ch1
xintf1 outf1 0 intcap_ch1_lp

xota2 vcm out2 out2 iref vdd 0 ota_ch2
xnext2 out2 vcm nc2 iref vdd 0 ota_ch2
xint2 out2 0 intcap_ch2_bp

xf02 vcm outf2 outf2 iref vdd 0 ota_f0_ch2
xnextf2 outf2 vcm ncf2 iref vdd 0 ota_f0_ch2
xintf2 outf2 0 intcap_ch2_lp

.control
op
let vos_ota_ch1_mv = (v(out1) - v(vcm))*1e3
let vos_ota_f0_ch1_mv = (v(outf1) - v(vcm))*1e3
let vos_ota_ch2_mv = (v(out2) - v(vcm))*1e3
let vos_ota_f0_ch2_mv = (v(outf2) - v(vcm))*1e3
echo "vos_ota_ch1_mv = $&vos_ota_ch1_mv"
echo "vos_ota_f0_ch1_mv = $&vos_ota_f0_ch1_mv"
echo "vos_ota_ch2_mv = $&vos_ota_ch2_mv"
echo "vos_ota_f0_ch2_mv = $&vos_ota_f0_ch2_mv"
.endc
.end
