* ota_offset: input-referred offset of one ota in unity-gain feedback
* ==============================================================================
* ota_offset.sp    Follower offset at VCM, one mismatch sample
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota.spice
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

* follower, loaded by its integrating capacitor and the next ota input
xdut vcm out out iref vdd 0 ota
.nodeset v(xdut.s1)={guess_source} v(xdut.s2)={guess_source} v(xdut.da)={guess_diode} v(xdut.db)={guess_diode} v(xdut.c)={guess_mirror_ch0} v(xdut.kb)={guess_ncascode_ch0} v(xdut.kc)={guess_ncascode_ch0} v(xdut.qd)={guess_pcascode_ch0} v(xdut.qo)={guess_pcascode_ch0} v(out)={vcm}
xnext out vcm nc_next iref vdd 0 ota
.nodeset v(xnext.s1)={guess_source} v(xnext.s2)={guess_source} v(xnext.da)={guess_diode} v(xnext.db)={guess_diode} v(xnext.c)={guess_mirror_ch0} v(xnext.kb)={guess_ncascode_ch0} v(xnext.kc)={guess_ncascode_ch0} v(xnext.qd)={guess_pcascode_ch0} v(xnext.qo)={guess_pcascode_ch0} v(nc_next)={vcm}
xint out 0 intcap

.control
op
let vos_mv = (v(out) - v(vcm))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
