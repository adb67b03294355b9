* bank_offset_ch1: input-referred offsets of ch1's OTAs
* ==============================================================================
* bank_offset_ch1.sp    Follower offsets at VCM, one mismatch sample
* ==============================================================================
* Both OTAs of ch1 are unity-gain followers, loaded as in ota_offset. Every
* device has its own draw, so one run is one sample of both. The two lower
* channels take a deck each, because one deck of all four took a fifth
* longer than the two together.

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota_ch1.spice
.include $ROOT/circuits/ota_f0_ch1.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/intcap_ch1_bp.spice
.include $ROOT/circuits/intcap_ch1_lp.spice
.include $ROOT/benches/code.sp
.include $ROOT/benches/guess.sp
.include $ROOT/benches/guess_bias.sp

* supply and bias
vdd vdd 0 {vdd}
iref iref 0 100n
xbias iref trim0 trim1 trim2 trim3 trim4 vdd 0 bias

* analog ground through the source resistance
vcm vcm_src 0 {vcm}
rsc vcm_src vcm 10k

* followers, each loaded by its integrating capacitor and the next input
xota1 vcm out1 out1 iref vdd 0 ota_ch1
.nodeset v(xota1.s1)={guess_source} v(xota1.s2)={guess_source} v(xota1.da)={guess_diode} v(xota1.db)={guess_diode} v(xota1.c)={guess_mirror_ch1} v(xota1.kb)={guess_ncascode_ch1} v(xota1.kc)={guess_ncascode_ch1} v(xota1.qd)={guess_pcascode_ch1} v(xota1.qo)={guess_pcascode_ch1} v(out1)={vcm}
xnext1 out1 vcm nc1 iref vdd 0 ota_ch1
.nodeset v(xnext1.s1)={guess_source} v(xnext1.s2)={guess_source} v(xnext1.da)={guess_diode} v(xnext1.db)={guess_diode} v(xnext1.c)={guess_mirror_ch1} v(xnext1.kb)={guess_ncascode_ch1} v(xnext1.kc)={guess_ncascode_ch1} v(xnext1.qd)={guess_pcascode_ch1} v(xnext1.qo)={guess_pcascode_ch1} v(nc1)={vcm}
xint1 out1 0 intcap_ch1_bp

xf01 vcm outf1 outf1 iref vdd 0 ota_f0_ch1
.nodeset v(xf01.s1)={guess_source} v(xf01.s2)={guess_source} v(xf01.da)={guess_diode} v(xf01.db)={guess_diode} v(xf01.c)={guess_mirror_ch1} v(xf01.kb)={guess_ncascode_ch1} v(xf01.kc)={guess_ncascode_ch1} v(xf01.qd)={guess_pcascode_ch1} v(xf01.qo)={guess_pcascode_ch1} v(outf1)={vcm}
xnextf1 outf1 vcm ncf1 iref vdd 0 ota_f0_ch1
.nodeset v(xnextf1.s1)={guess_source} v(xnextf1.s2)={guess_source} v(xnextf1.da)={guess_diode} v(xnextf1.db)={guess_diode} v(xnextf1.c)={guess_mirror_ch1} v(xnextf1.kb)={guess_ncascode_ch1} v(xnextf1.kc)={guess_ncascode_ch1} v(xnextf1.qd)={guess_pcascode_ch1} v(xnextf1.qo)={guess_pcascode_ch1} v(ncf1)={vcm}
xintf1 outf1 0 intcap_ch1_lp

.control
op
let vos_ota_ch1_mv = (v(out1) - v(vcm))*1e3
let vos_ota_f0_ch1_mv = (v(outf1) - v(vcm))*1e3
echo "vos_ota_ch1_mv = $&vos_ota_ch1_mv"
echo "vos_ota_f0_ch1_mv = $&vos_ota_f0_ch1_mv"
.endc
.end
