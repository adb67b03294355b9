* res_high_po_noise: thermal noise of the integrating-capacitor resistor stack
* ==============================================================================
* res_high_po_noise.sp    Noise density and resistance of one stack
* ==============================================================================

* The Sparse solver is named because KLU gives no .noise output in ngspice 45.
.option num_threads=1 sparse
.temp 27

* stack of circuits/intcap.spice, fed from a noiseless 1 uA source
iin 0 top dc 1u ac 1
xr_1 top r_1 0 sky130_fd_pr__res_high_po w=0.35 l=113
xr_2 r_1 r_2 0 sky130_fd_pr__res_high_po w=0.35 l=113
xr_3 r_2 0   0 sky130_fd_pr__res_high_po w=0.35 l=113

.control
op
let r_ohm = v(top)/1u
echo "r_ohm = $&r_ohm"

noise v(top) iin dec 20 100 1250
setplot noise1
let density = onoise_spectrum*1e9
let vn_min = vecmin(density)
let vn_max = vecmax(density)
echo "vn_min_nv = $&vn_min"
echo "vn_max_nv = $&vn_max"
.endc
.end
