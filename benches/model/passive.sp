* model passive: admittance of the biquad's network at BP and at LP
* ==============================================================================
* passive.sp    Integrating capacitors, series resistors and wire loads
* ==============================================================================

.option num_threads=1
.include $SIGNOFF_HEADER
.param vcm=0.50
.include $ROOT/circuits/intcap.spice
.include $ROOT/circuits/biquad.spice

* The OTAs are left open here because their pin admittances come from ac.sp,
* so only the biquad's own network remains between BP, LP and ground.
.subckt ota inp inn out vbp vdd vss
.ends
.subckt ota_f0 inp inn out vbp vdd vss
.ends

* supply, analog ground and bias line, each only to close the open pins
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}
vbias vbp 0 1.2

* BP driven, LP at VCM
vbp1 bp1_src vcm_src dc 0 ac 1
rbp1 bp1_src bp1 10k
vlp1 lp1 vcm_src 0
x1 vcm_src vcm_src bp1 lp1 vbp vdd 0 biquad

* LP driven, BP at VCM
vbp2 bp2 vcm_src 0
vlp2 lp2_src vcm_src dc 0 ac 1
rlp2 lp2_src lp2 10k
x2 vcm_src vcm_src bp2 lp2 vbp vdd 0 biquad

.control
ac dec 20 10 100k
let y_bp = -i(vbp1)/v(bp1)
let y_lp = -i(vlp2)/v(lp2)
wrdata model_passive.txt y_bp y_lp
.endc
.end
