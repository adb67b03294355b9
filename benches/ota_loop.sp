* ota_loop: phase margin of ota_f0 and ota as unity-gain followers
* ==============================================================================
* ota_loop.sp    Loop gain with the loop broken for AC
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/ota_f0.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/intcap.spice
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

* ota_f0 follower: the inductor closes the loop at DC only, the capacitor injects
xloop_f0 vcm inn_f0 out_f0 iref vdd 0 ota_f0
.nodeset v(xloop_f0.s1)={guess_source} v(xloop_f0.s2)={guess_source} v(xloop_f0.da)={guess_diode} v(xloop_f0.db)={guess_diode} v(xloop_f0.c)={guess_mirror_ch0} v(xloop_f0.kb)={guess_ncascode_ch0} v(xloop_f0.kc)={guess_ncascode_ch0} v(xloop_f0.qd)={guess_pcascode_ch0} v(xloop_f0.qo)={guess_pcascode_ch0} v(out_f0)={vcm}
lbreak_f0 out_f0 inn_f0 1e9
cinject_f0 inn_f0 ac_src 1
xnext_f0 out_f0 vcm nc_f0 iref vdd 0 ota
.nodeset v(xnext_f0.s1)={guess_source} v(xnext_f0.s2)={guess_source} v(xnext_f0.da)={guess_diode} v(xnext_f0.db)={guess_diode} v(xnext_f0.c)={guess_mirror_ch0} v(xnext_f0.kb)={guess_ncascode_ch0} v(xnext_f0.kc)={guess_ncascode_ch0} v(xnext_f0.qd)={guess_pcascode_ch0} v(xnext_f0.qo)={guess_pcascode_ch0} v(nc_f0)={vcm}
xint_f0 out_f0 0 intcap

* ota follower, the same way
xloop vcm inn out iref vdd 0 ota
.nodeset v(xloop.s1)={guess_source} v(xloop.s2)={guess_source} v(xloop.da)={guess_diode} v(xloop.db)={guess_diode} v(xloop.c)={guess_mirror_ch0} v(xloop.kb)={guess_ncascode_ch0} v(xloop.kc)={guess_ncascode_ch0} v(xloop.qd)={guess_pcascode_ch0} v(xloop.qo)={guess_pcascode_ch0} v(out)={vcm}
lbreak out inn 1e9
cinject inn ac_src 1
xnext out vcm nc iref vdd 0 ota
.nodeset v(xnext.s1)={guess_source} v(xnext.s2)={guess_source} v(xnext.da)={guess_diode} v(xnext.db)={guess_diode} v(xnext.c)={guess_mirror_ch0} v(xnext.kb)={guess_ncascode_ch0} v(xnext.kc)={guess_ncascode_ch0} v(xnext.qd)={guess_pcascode_ch0} v(xnext.qo)={guess_pcascode_ch0} v(nc)={vcm}
xint out 0 intcap

vac ac_src 0 dc 0 ac 1

.control
ac dec 50 10 1meg
let loop_f0 = -v(out_f0)/v(inn_f0)
let loop = -v(out)/v(inn)
let mag_f0 = vdb(loop_f0)
let mag = vdb(loop)
let phase_f0 = 180/pi*cph(loop_f0)
let phase = 180/pi*cph(loop)
meas ac ugf_f0 when mag_f0=0 fall=1
meas ac ugf when mag=0 fall=1
meas ac ph_f0 find phase_f0 at=ugf_f0
meas ac ph find phase at=ugf
let pm_f0 = 180 + ph_f0
let pm = 180 + ph
echo "pm_deg = $&pm_f0"
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf_f0"
echo "ugf_hz = $&ugf"
.endc
.end
