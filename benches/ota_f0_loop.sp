* ota_f0_loop: phase margin of ota_f0 as a unity-gain follower
* ==============================================================================
* ota_f0_loop.sp    Loop gain of ota_f0 with the loop broken for AC
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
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

* follower: the inductor closes the loop at DC only, the capacitor injects
xdut vcm inn out iref vdd 0 ota_f0
.nodeset v(xdut.s1)={guess_source} v(xdut.s2)={guess_source} v(xdut.da)={guess_diode} v(xdut.db)={guess_diode} v(xdut.c)={guess_mirror_ch0} v(xdut.kb)={guess_ncascode_ch0} v(xdut.kc)={guess_ncascode_ch0} v(xdut.qd)={guess_pcascode_ch0} v(xdut.qo)={guess_pcascode_ch0} v(out)={vcm}
lbreak out inn 1e9
cinject inn ac_src 1
vac ac_src 0 dc 0 ac 1

* load as at LP: the integrating capacitor and the inverting input of the next ota_f0
xint out 0 intcap
xnext vcm out nc_next iref vdd 0 ota_f0
.nodeset v(xnext.s1)={guess_source} v(xnext.s2)={guess_source} v(xnext.da)={guess_diode} v(xnext.db)={guess_diode} v(xnext.c)={guess_mirror_ch0} v(xnext.kb)={guess_ncascode_ch0} v(xnext.kc)={guess_ncascode_ch0} v(xnext.qd)={guess_pcascode_ch0} v(xnext.qo)={guess_pcascode_ch0} v(nc_next)={vcm}

.control
ac dec 50 10 1meg
let loop = -v(out)/v(inn)
let mag = vdb(loop)
let phase = 180/pi*cph(loop)
meas ac ugf when mag=0 fall=1
meas ac ph find phase at=ugf
let pm_deg = 180 + ph
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf"
.endc
.end
