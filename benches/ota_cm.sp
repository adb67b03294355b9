* ota_cm: common-mode gain of every OTA of the bank
* ==============================================================================
* ota_cm.sp    Output of each OTA with both inputs on one tone
* ==============================================================================
* Each OTA drives its integrating capacitor and the next input, as in the
* offset decks, with both inputs on VCM and the tone through 10 kOhm. The
* wells of the input pairs load s1 and s2, so the common-mode gain is read
* up to 20 kHz.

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
.include $ROOT/circuits/intcap.spice
.include $ROOT/circuits/intcap_ch1_bp.spice
.include $ROOT/circuits/intcap_ch1_lp.spice
.include $ROOT/circuits/intcap_ch2_bp.spice
.include $ROOT/circuits/intcap_ch2_lp.spice
.include $ROOT/benches/code.sp
.include $ROOT/benches/guess.sp
.include $ROOT/benches/guess_bias.sp

* supply and bias
vdd vdd 0 {vdd}
iref iref 0 100n
xbias iref trim0 trim1 trim2 trim3 trim4 vdd 0 bias

* common-mode tone on VCM through the source resistance
vcm vcm_src 0 dc {vcm} ac 1
rsc vcm_src vcm 10k

* every OTA with both inputs on VCM, loaded by its capacitor and the next input
xota vcm vcm out_ota iref vdd 0 ota
.nodeset v(xota.s1)={guess_source} v(xota.s2)={guess_source} v(xota.da)={guess_diode} v(xota.db)={guess_diode} v(xota.c)={guess_mirror_ch0} v(xota.kb)={guess_ncascode_ch0} v(xota.kc)={guess_ncascode_ch0} v(xota.qd)={guess_pcascode_ch0} v(xota.qo)={guess_pcascode_ch0} v(out_ota)={vcm}
xnext_ota out_ota vcm nc_ota iref vdd 0 ota
.nodeset v(xnext_ota.s1)={guess_source} v(xnext_ota.s2)={guess_source} v(xnext_ota.da)={guess_diode} v(xnext_ota.db)={guess_diode} v(xnext_ota.c)={guess_mirror_ch0} v(xnext_ota.kb)={guess_ncascode_ch0} v(xnext_ota.kc)={guess_ncascode_ch0} v(xnext_ota.qd)={guess_pcascode_ch0} v(xnext_ota.qo)={guess_pcascode_ch0} v(nc_ota)={vcm}
xint_ota out_ota 0 intcap
xota_f0 vcm vcm out_ota_f0 iref vdd 0 ota_f0
.nodeset v(xota_f0.s1)={guess_source} v(xota_f0.s2)={guess_source} v(xota_f0.da)={guess_diode} v(xota_f0.db)={guess_diode} v(xota_f0.c)={guess_mirror_ch0} v(xota_f0.kb)={guess_ncascode_ch0} v(xota_f0.kc)={guess_ncascode_ch0} v(xota_f0.qd)={guess_pcascode_ch0} v(xota_f0.qo)={guess_pcascode_ch0} v(out_ota_f0)={vcm}
xnext_ota_f0 out_ota_f0 vcm nc_ota_f0 iref vdd 0 ota_f0
.nodeset v(xnext_ota_f0.s1)={guess_source} v(xnext_ota_f0.s2)={guess_source} v(xnext_ota_f0.da)={guess_diode} v(xnext_ota_f0.db)={guess_diode} v(xnext_ota_f0.c)={guess_mirror_ch0} v(xnext_ota_f0.kb)={guess_ncascode_ch0} v(xnext_ota_f0.kc)={guess_ncascode_ch0} v(xnext_ota_f0.qd)={guess_pcascode_ch0} v(xnext_ota_f0.qo)={guess_pcascode_ch0} v(nc_ota_f0)={vcm}
xint_ota_f0 out_ota_f0 0 intcap
xota_ch1 vcm vcm out_ota_ch1 iref vdd 0 ota_ch1
.nodeset v(xota_ch1.s1)={guess_source} v(xota_ch1.s2)={guess_source} v(xota_ch1.da)={guess_diode} v(xota_ch1.db)={guess_diode} v(xota_ch1.c)={guess_mirror_ch1} v(xota_ch1.kb)={guess_ncascode_ch1} v(xota_ch1.kc)={guess_ncascode_ch1} v(xota_ch1.qd)={guess_pcascode_ch1} v(xota_ch1.qo)={guess_pcascode_ch1} v(out_ota_ch1)={vcm}
xnext_ota_ch1 out_ota_ch1 vcm nc_ota_ch1 iref vdd 0 ota_ch1
.nodeset v(xnext_ota_ch1.s1)={guess_source} v(xnext_ota_ch1.s2)={guess_source} v(xnext_ota_ch1.da)={guess_diode} v(xnext_ota_ch1.db)={guess_diode} v(xnext_ota_ch1.c)={guess_mirror_ch1} v(xnext_ota_ch1.kb)={guess_ncascode_ch1} v(xnext_ota_ch1.kc)={guess_ncascode_ch1} v(xnext_ota_ch1.qd)={guess_pcascode_ch1} v(xnext_ota_ch1.qo)={guess_pcascode_ch1} v(nc_ota_ch1)={vcm}
xint_ota_ch1 out_ota_ch1 0 intcap_ch1_bp
xota_f0_ch1 vcm vcm out_ota_f0_ch1 iref vdd 0 ota_f0_ch1
.nodeset v(xota_f0_ch1.s1)={guess_source} v(xota_f0_ch1.s2)={guess_source} v(xota_f0_ch1.da)={guess_diode} v(xota_f0_ch1.db)={guess_diode} v(xota_f0_ch1.c)={guess_mirror_ch1} v(xota_f0_ch1.kb)={guess_ncascode_ch1} v(xota_f0_ch1.kc)={guess_ncascode_ch1} v(xota_f0_ch1.qd)={guess_pcascode_ch1} v(xota_f0_ch1.qo)={guess_pcascode_ch1} v(out_ota_f0_ch1)={vcm}
xnext_ota_f0_ch1 out_ota_f0_ch1 vcm nc_ota_f0_ch1 iref vdd 0 ota_f0_ch1
.nodeset v(xnext_ota_f0_ch1.s1)={guess_source} v(xnext_ota_f0_ch1.s2)={guess_source} v(xnext_ota_f0_ch1.da)={guess_diode} v(xnext_ota_f0_ch1.db)={guess_diode} v(xnext_ota_f0_ch1.c)={guess_mirror_ch1} v(xnext_ota_f0_ch1.kb)={guess_ncascode_ch1} v(xnext_ota_f0_ch1.kc)={guess_ncascode_ch1} v(xnext_ota_f0_ch1.qd)={guess_pcascode_ch1} v(xnext_ota_f0_ch1.qo)={guess_pcascode_ch1} v(nc_ota_f0_ch1)={vcm}
xint_ota_f0_ch1 out_ota_f0_ch1 0 intcap_ch1_lp
xota_ch2 vcm vcm out_ota_ch2 iref vdd 0 ota_ch2
.nodeset v(xota_ch2.s1)={guess_source} v(xota_ch2.s2)={guess_source} v(xota_ch2.da)={guess_diode} v(xota_ch2.db)={guess_diode} v(xota_ch2.c)={guess_mirror_ch2} v(xota_ch2.kb)={guess_ncascode_ch2} v(xota_ch2.kc)={guess_ncascode_ch2} v(xota_ch2.qd)={guess_pcascode_ch2} v(xota_ch2.qo)={guess_pcascode_ch2} v(out_ota_ch2)={vcm}
xnext_ota_ch2 out_ota_ch2 vcm nc_ota_ch2 iref vdd 0 ota_ch2
.nodeset v(xnext_ota_ch2.s1)={guess_source} v(xnext_ota_ch2.s2)={guess_source} v(xnext_ota_ch2.da)={guess_diode} v(xnext_ota_ch2.db)={guess_diode} v(xnext_ota_ch2.c)={guess_mirror_ch2} v(xnext_ota_ch2.kb)={guess_ncascode_ch2} v(xnext_ota_ch2.kc)={guess_ncascode_ch2} v(xnext_ota_ch2.qd)={guess_pcascode_ch2} v(xnext_ota_ch2.qo)={guess_pcascode_ch2} v(nc_ota_ch2)={vcm}
xint_ota_ch2 out_ota_ch2 0 intcap_ch2_bp
xota_f0_ch2 vcm vcm out_ota_f0_ch2 iref vdd 0 ota_f0_ch2
.nodeset v(xota_f0_ch2.s1)={guess_source} v(xota_f0_ch2.s2)={guess_source} v(xota_f0_ch2.da)={guess_diode} v(xota_f0_ch2.db)={guess_diode} v(xota_f0_ch2.c)={guess_mirror_ch2} v(xota_f0_ch2.kb)={guess_ncascode_ch2} v(xota_f0_ch2.kc)={guess_ncascode_ch2} v(xota_f0_ch2.qd)={guess_pcascode_ch2} v(xota_f0_ch2.qo)={guess_pcascode_ch2} v(out_ota_f0_ch2)={vcm}
xnext_ota_f0_ch2 out_ota_f0_ch2 vcm nc_ota_f0_ch2 iref vdd 0 ota_f0_ch2
.nodeset v(xnext_ota_f0_ch2.s1)={guess_source} v(xnext_ota_f0_ch2.s2)={guess_source} v(xnext_ota_f0_ch2.da)={guess_diode} v(xnext_ota_f0_ch2.db)={guess_diode} v(xnext_ota_f0_ch2.c)={guess_mirror_ch2} v(xnext_ota_f0_ch2.kb)={guess_ncascode_ch2} v(xnext_ota_f0_ch2.kc)={guess_ncascode_ch2} v(xnext_ota_f0_ch2.qd)={guess_pcascode_ch2} v(xnext_ota_f0_ch2.qo)={guess_pcascode_ch2} v(nc_ota_f0_ch2)={vcm}
xint_ota_f0_ch2 out_ota_f0_ch2 0 intcap_ch2_lp

.control
ac dec 50 20 20k
let g_ota = vdb(out_ota)
meas ac centre_ota find g_ota at=618
meas ac high_ota find g_ota at=20k
meas ac most_ota max g_ota
echo "cm_ota_centre_db = $&centre_ota"
echo "cm_ota_20k_db = $&high_ota"
echo "cm_ota_max_db = $&most_ota"
let g_ota_f0 = vdb(out_ota_f0)
meas ac centre_ota_f0 find g_ota_f0 at=618
meas ac high_ota_f0 find g_ota_f0 at=20k
meas ac most_ota_f0 max g_ota_f0
echo "cm_ota_f0_centre_db = $&centre_ota_f0"
echo "cm_ota_f0_20k_db = $&high_ota_f0"
echo "cm_ota_f0_max_db = $&most_ota_f0"
let g_ota_ch1 = vdb(out_ota_ch1)
meas ac centre_ota_ch1 find g_ota_ch1 at=309
meas ac high_ota_ch1 find g_ota_ch1 at=20k
meas ac most_ota_ch1 max g_ota_ch1
echo "cm_ota_ch1_centre_db = $&centre_ota_ch1"
echo "cm_ota_ch1_20k_db = $&high_ota_ch1"
echo "cm_ota_ch1_max_db = $&most_ota_ch1"
let g_ota_f0_ch1 = vdb(out_ota_f0_ch1)
meas ac centre_ota_f0_ch1 find g_ota_f0_ch1 at=309
meas ac high_ota_f0_ch1 find g_ota_f0_ch1 at=20k
meas ac most_ota_f0_ch1 max g_ota_f0_ch1
echo "cm_ota_f0_ch1_centre_db = $&centre_ota_f0_ch1"
echo "cm_ota_f0_ch1_20k_db = $&high_ota_f0_ch1"
echo "cm_ota_f0_ch1_max_db = $&most_ota_f0_ch1"
let g_ota_ch2 = vdb(out_ota_ch2)
meas ac centre_ota_ch2 find g_ota_ch2 at=154.5
meas ac high_ota_ch2 find g_ota_ch2 at=20k
meas ac most_ota_ch2 max g_ota_ch2
echo "cm_ota_ch2_centre_db = $&centre_ota_ch2"
echo "cm_ota_ch2_20k_db = $&high_ota_ch2"
echo "cm_ota_ch2_max_db = $&most_ota_ch2"
let g_ota_f0_ch2 = vdb(out_ota_f0_ch2)
meas ac centre_ota_f0_ch2 find g_ota_f0_ch2 at=154.5
meas ac high_ota_f0_ch2 find g_ota_f0_ch2 at=20k
meas ac most_ota_f0_ch2 max g_ota_f0_ch2
echo "cm_ota_f0_ch2_centre_db = $&centre_ota_f0_ch2"
echo "cm_ota_f0_ch2_20k_db = $&high_ota_f0_ch2"
echo "cm_ota_f0_ch2_max_db = $&most_ota_f0_ch2"
.endc
.end
