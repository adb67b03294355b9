* bank_loop: phase margin of the lower channels' OTAs as unity-gain followers
* ==============================================================================
* bank_loop.sp    Loop gain with the loop broken for AC
* ==============================================================================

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
.include $ROOT/benches/guess.sp
.include $ROOT/benches/guess_bias.sp

* supply and bias
vdd vdd 0 {vdd}
iref iref 0 100n
xbias iref trim0 trim1 trim2 trim3 trim4 vdd 0 bias

* analog ground through the source resistance
vcm vcm_src 0 {vcm}
rsc vcm_src vcm 10k

* each follower as in ota_loop: the inductor closes the loop at DC only, the
* capacitor injects, and the load is the integrating capacitor and the next input
xloop_f01 vcm inn_f01 out_f01 iref vdd 0 ota_f0_ch1
.nodeset v(xloop_f01.s1)={guess_source} v(xloop_f01.s2)={guess_source} v(xloop_f01.da)={guess_diode} v(xloop_f01.db)={guess_diode} v(xloop_f01.c)={guess_mirror_ch1} v(xloop_f01.kb)={guess_ncascode_ch1} v(xloop_f01.kc)={guess_ncascode_ch1} v(xloop_f01.qd)={guess_pcascode_ch1} v(xloop_f01.qo)={guess_pcascode_ch1} v(out_f01)={vcm}
lbreak_f01 out_f01 inn_f01 1e9
cinject_f01 inn_f01 ac_src 1
xnext_f01 out_f01 vcm nc_f01 iref vdd 0 ota_ch1
.nodeset v(xnext_f01.s1)={guess_source} v(xnext_f01.s2)={guess_source} v(xnext_f01.da)={guess_diode} v(xnext_f01.db)={guess_diode} v(xnext_f01.c)={guess_mirror_ch1} v(xnext_f01.kb)={guess_ncascode_ch1} v(xnext_f01.kc)={guess_ncascode_ch1} v(xnext_f01.qd)={guess_pcascode_ch1} v(xnext_f01.qo)={guess_pcascode_ch1} v(nc_f01)={vcm}
xint_f01 out_f01 0 intcap_ch1_lp

xloop_o1 vcm inn_o1 out_o1 iref vdd 0 ota_ch1
.nodeset v(xloop_o1.s1)={guess_source} v(xloop_o1.s2)={guess_source} v(xloop_o1.da)={guess_diode} v(xloop_o1.db)={guess_diode} v(xloop_o1.c)={guess_mirror_ch1} v(xloop_o1.kb)={guess_ncascode_ch1} v(xloop_o1.kc)={guess_ncascode_ch1} v(xloop_o1.qd)={guess_pcascode_ch1} v(xloop_o1.qo)={guess_pcascode_ch1} v(out_o1)={vcm}
lbreak_o1 out_o1 inn_o1 1e9
cinject_o1 inn_o1 ac_src 1
xnext_o1 out_o1 vcm nc_o1 iref vdd 0 ota_ch1
.nodeset v(xnext_o1.s1)={guess_source} v(xnext_o1.s2)={guess_source} v(xnext_o1.da)={guess_diode} v(xnext_o1.db)={guess_diode} v(xnext_o1.c)={guess_mirror_ch1} v(xnext_o1.kb)={guess_ncascode_ch1} v(xnext_o1.kc)={guess_ncascode_ch1} v(xnext_o1.qd)={guess_pcascode_ch1} v(xnext_o1.qo)={guess_pcascode_ch1} v(nc_o1)={vcm}
xint_o1 out_o1 0 intcap_ch1_bp

xloop_f02 vcm inn_f02 out_f02 iref vdd 0 ota_f0_ch2
.nodeset v(xloop_f02.s1)={guess_source} v(xloop_f02.s2)={guess_source} v(xloop_f02.da)={guess_diode} v(xloop_f02.db)={guess_diode} v(xloop_f02.c)={guess_mirror_ch2} v(xloop_f02.kb)={guess_ncascode_ch2} v(xloop_f02.kc)={guess_ncascode_ch2} v(xloop_f02.qd)={guess_pcascode_ch2} v(xloop_f02.qo)={guess_pcascode_ch2} v(out_f02)={vcm}
lbreak_f02 out_f02 inn_f02 1e9
cinject_f02 inn_f02 ac_src 1
xnext_f02 out_f02 vcm nc_f02 iref vdd 0 ota_ch2
.nodeset v(xnext_f02.s1)={guess_source} v(xnext_f02.s2)={guess_source} v(xnext_f02.da)={guess_diode} v(xnext_f02.db)={guess_diode} v(xnext_f02.c)={guess_mirror_ch2} v(xnext_f02.kb)={guess_ncascode_ch2} v(xnext_f02.kc)={guess_ncascode_ch2} v(xnext_f02.qd)={guess_pcascode_ch2} v(xnext_f02.qo)={guess_pcascode_ch2} v(nc_f02)={vcm}
xint_f02 out_f02 0 intcap_ch2_lp

xloop_o2 vcm inn_o2 out_o2 iref vdd 0 ota_ch2
.nodeset v(xloop_o2.s1)={guess_source} v(xloop_o2.s2)={guess_source} v(xloop_o2.da)={guess_diode} v(xloop_o2.db)={guess_diode} v(xloop_o2.c)={guess_mirror_ch2} v(xloop_o2.kb)={guess_ncascode_ch2} v(xloop_o2.kc)={guess_ncascode_ch2} v(xloop_o2.qd)={guess_pcascode_ch2} v(xloop_o2.qo)={guess_pcascode_ch2} v(out_o2)={vcm}
lbreak_o2 out_o2 inn_o2 1e9
cinject_o2 inn_o2 ac_src 1
xnext_o2 out_o2 vcm nc_o2 iref vdd 0 ota_ch2
.nodeset v(xnext_o2.s1)={guess_source} v(xnext_o2.s2)={guess_source} v(xnext_o2.da)={guess_diode} v(xnext_o2.db)={guess_diode} v(xnext_o2.c)={guess_mirror_ch2} v(xnext_o2.kb)={guess_ncascode_ch2} v(xnext_o2.kc)={guess_ncascode_ch2} v(xnext_o2.qd)={guess_pcascode_ch2} v(xnext_o2.qo)={guess_pcascode_ch2} v(nc_o2)={vcm}
xint_o2 out_o2 0 intcap_ch2_bp

vac ac_src 0 dc 0 ac 1

.control
ac dec 50 10 1meg
let loop_f01 = -v(out_f01)/v(inn_f01)
let mag_f01 = vdb(loop_f01)
let phase_f01 = 180/pi*cph(loop_f01)
meas ac ugf_f01 when mag_f01=0 fall=1
meas ac ph_f01 find phase_f01 at=ugf_f01
let pm_f01 = 180 + ph_f01
let loop_o1 = -v(out_o1)/v(inn_o1)
let mag_o1 = vdb(loop_o1)
let phase_o1 = 180/pi*cph(loop_o1)
meas ac ugf_o1 when mag_o1=0 fall=1
meas ac ph_o1 find phase_o1 at=ugf_o1
let pm_o1 = 180 + ph_o1
let loop_f02 = -v(out_f02)/v(inn_f02)
let mag_f02 = vdb(loop_f02)
let phase_f02 = 180/pi*cph(loop_f02)
meas ac ugf_f02 when mag_f02=0 fall=1
meas ac ph_f02 find phase_f02 at=ugf_f02
let pm_f02 = 180 + ph_f02
let loop_o2 = -v(out_o2)/v(inn_o2)
let mag_o2 = vdb(loop_o2)
let phase_o2 = 180/pi*cph(loop_o2)
meas ac ugf_o2 when mag_o2=0 fall=1
meas ac ph_o2 find phase_o2 at=ugf_o2
let pm_o2 = 180 + ph_o2
echo "pm_ota_f0_ch1_deg = $&pm_f01"
echo "pm_ota_ch1_deg = $&pm_o1"
echo "pm_ota_f0_ch2_deg = $&pm_f02"
echo "pm_ota_ch2_deg = $&pm_o2"
echo "ugf_ota_f0_ch1_hz = $&ugf_f01"
echo "ugf_ota_ch1_hz = $&ugf_o1"
echo "ugf_ota_f0_ch2_hz = $&ugf_f02"
echo "ugf_ota_ch2_hz = $&ugf_o2"
.endc
.end
