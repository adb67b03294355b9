* bank_offset_ch2: input-referred offsets of ch2's OTAs
* ==============================================================================
* bank_offset_ch2.sp    Follower offsets at VCM, one mismatch sample
* ==============================================================================
* Both OTAs of ch2 are unity-gain followers, loaded as in ota_offset. Every
* device has its own draw, so one run is one sample of both. The two lower
* channels take a deck each, because one deck of all four took a fifth
* longer than the two together.

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota_ch2.spice
.include $ROOT/circuits/ota_f0_ch2.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/intcap_ch2_bp.spice
.include $ROOT/circuits/intcap_ch2_lp.spice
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
xota2 vcm out2 out2 iref vdd 0 ota_ch2
.nodeset v(xota2.s1)={guess_source} v(xota2.s2)={guess_source} v(xota2.da)={guess_diode} v(xota2.db)={guess_diode} v(xota2.c)={guess_mirror_ch2} v(xota2.kb)={guess_ncascode_ch2} v(xota2.kc)={guess_ncascode_ch2} v(xota2.qd)={guess_pcascode_ch2} v(xota2.qo)={guess_pcascode_ch2} v(out2)={vcm}
xnext2 out2 vcm nc2 iref vdd 0 ota_ch2
.nodeset v(xnext2.s1)={guess_source} v(xnext2.s2)={guess_source} v(xnext2.da)={guess_diode} v(xnext2.db)={guess_diode} v(xnext2.c)={guess_mirror_ch2} v(xnext2.kb)={guess_ncascode_ch2} v(xnext2.kc)={guess_ncascode_ch2} v(xnext2.qd)={guess_pcascode_ch2} v(xnext2.qo)={guess_pcascode_ch2} v(nc2)={vcm}
xint2 out2 0 intcap_ch2_bp

xf02 vcm outf2 outf2 iref vdd 0 ota_f0_ch2
.nodeset v(xf02.s1)={guess_source} v(xf02.s2)={guess_source} v(xf02.da)={guess_diode} v(xf02.db)={guess_diode} v(xf02.c)={guess_mirror_ch2} v(xf02.kb)={guess_ncascode_ch2} v(xf02.kc)={guess_ncascode_ch2} v(xf02.qd)={guess_pcascode_ch2} v(xf02.qo)={guess_pcascode_ch2} v(outf2)={vcm}
xnextf2 outf2 vcm ncf2 iref vdd 0 ota_f0_ch2
.nodeset v(xnextf2.s1)={guess_source} v(xnextf2.s2)={guess_source} v(xnextf2.da)={guess_diode} v(xnextf2.db)={guess_diode} v(xnextf2.c)={guess_mirror_ch2} v(xnextf2.kb)={guess_ncascode_ch2} v(xnextf2.kc)={guess_ncascode_ch2} v(xnextf2.qd)={guess_pcascode_ch2} v(xnextf2.qo)={guess_pcascode_ch2} v(ncf2)={vcm}
xintf2 outf2 0 intcap_ch2_lp

.control
op
let vos_ota_ch2_mv = (v(out2) - v(vcm))*1e3
let vos_ota_f0_ch2_mv = (v(outf2) - v(vcm))*1e3
echo "vos_ota_ch2_mv = $&vos_ota_ch2_mv"
echo "vos_ota_f0_ch2_mv = $&vos_ota_f0_ch2_mv"
.endc
.end
