* ota_dc: Gm against differential input, INN at VCM
* ==============================================================================
* ota_dc.sp    Transfer sweep of one ota for its linear range
* ==============================================================================

* With the default limit of 50 iterations a step, every step of the sweep
* fell back to gmin stepping (1237 s at ss, 1.7 V, 0 C). At 200 Newton
* converges from the step before, in 25 s, and the linear range moves from
* 668.2 to 668.5 mVpp and gm0 from 85.70 to 85.70 nS there, within the
* solver's tolerance (the crossing run at ss, 0 C, whose fixture has no
* passives, so it is the slow corner at 0 C).
* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu itl2=200
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/benches/code.sp

* supply and bias
vdd vdd 0 {vdd}
iref iref 0 100n
xbias iref trim0 trim1 trim2 trim3 trim4 vdd 0 bias

* inputs through the source resistance
vcm vcm_src 0 {vcm}
vid inp_src vcm_src 0
rsp inp_src inp 10k
rsn vcm_src inn 10k

* device under test, output held at VCM
xdut inp inn out iref vdd 0 ota
vhold out vcm_src 0

.control
dc vid -0.65 0.65 0.005
let iout = i(vhold)
wrdata ota_dc.txt iout
let gm0 = deriv(iout)
meas dc gm0_s find gm0 at=0
let gm0_ns = gm0_s*1e9
echo "gm0_sim_ns = $&gm0_ns"
.endc
.end
