* model passive: admittance of the network at BP and at LP
* ==============================================================================
* passive.sp    Integrating capacitors with their series resistors
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vcm=0.50

* The OTAs are left out here because their pin admittances come from ac.sp,
* so only the integrating capacitor remains between each node and ground.

* analog ground
vcm vcm_src 0 {vcm}

* BP network driven
vbp1 bp1_src vcm_src dc 0 ac 1
rbp1 bp1_src bp1 10k
x1 bp1 0 intcap

* LP network driven
vlp2 lp2_src vcm_src dc 0 ac 1
rlp2 lp2_src lp2 10k
x2 lp2 0 intcap

.control
ac dec 20 10 100k
let y_bp = -i(vbp1)/v(bp1)
let y_lp = -i(vlp2)/v(lp2)
wrdata model_passive.txt y_bp y_lp
.endc
.end
