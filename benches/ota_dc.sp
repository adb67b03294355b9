* ota_dc: Gm against differential input, INN at VCM
* ==============================================================================
* ota_dc.sp    Transfer sweep of one ota for its linear range
* ==============================================================================

* The sweep is a slow transient ramp, as in the model's transfer deck. Under
* signoff's HSPICE-compatible setup every point of a DC sweep failed its
* Newton solution and fell back to gmin stepping, at any iteration limit
* (27 min at ss, 1.7 V, 0 C, in the crossing run). The ramp takes 4 s there,
* and gives gm0 85.70 nS, the range 668.4 against 668.2 mVpp and the edges
* 474.2 and 334.2 against 474.0 and 334.1 mV; at a tenth of the rate the
* range is 668.4 mVpp again, so the ramp is quasi-static.
* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu interp
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/benches/code.sp
.include $ROOT/benches/guess.sp
.include $ROOT/benches/guess_bias.sp

* supply and bias
vdd vdd 0 {vdd}
iref iref 0 100n
xbias iref trim0 trim1 trim2 trim3 trim4 vdd 0 bias

* inputs through the source resistance
vcm vcm_src 0 {vcm}
* 1 V/s from -0.65 to +0.65 V, vid = 0 at 0.65 s
vid inp_src vcm_src pwl(0 -0.65 1.3 0.65)
rsp inp_src inp 10k
rsn vcm_src inn 10k

* device under test, output held at VCM
xdut inp inn out iref vdd 0 ota
.nodeset v(xdut.s1)={guess_source} v(xdut.s2)={guess_source} v(xdut.da)={guess_diode} v(xdut.db)={guess_diode} v(xdut.c)={guess_mirror_ch0} v(xdut.kb)={guess_ncascode_ch0} v(xdut.kc)={guess_ncascode_ch0} v(xdut.qd)={guess_pcascode_ch0} v(xdut.qo)={guess_pcascode_ch0} v(out)={vcm}
vhold out vcm_src 0

.control
tran 5m 1.3 0 5m
let iout = i(vhold)
let gm0 = deriv(iout)
meas tran gm0_s find gm0 at=0.65
let gm0_ns = gm0_s*1e9
echo "gm0_sim_ns = $&gm0_ns"
let vid = v(inp_src) - v(vcm_src)
setscale vid
wrdata ota_dc.txt iout
.endc
.end
