* ota_dc: Gm against differential input, INN at VCM
* ==============================================================================
* ota_dc.sp    Transfer sweep of one ota for its linear range
* ==============================================================================

.option num_threads=1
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
