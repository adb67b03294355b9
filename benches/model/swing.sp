* model swing: output current of ota and ota_f0 against output voltage
* ==============================================================================
* swing.sp    Output compliance for the channel model
* ==============================================================================

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vcm=0.50
.param code=17
* the code lines and VBP (iref) reach every copy
.global trim0 trim1 trim2 trim3 trim4 iref
.include $ROOT/benches/code.sp
.include $ROOT/benches/guess.sp
.include $ROOT/benches/guess_bias.sp

* supply and analog ground
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}

* one bias bank for every copy, as in the channel; the gates draw no
* current, so VBP is the same as with a bank for each copy
iref iref 0 100n
xbias iref trim0 trim1 trim2 trim3 trim4 vdd 0 bias

.subckt fixture_ota inp inn out vdd
xdut inp inn out iref vdd 0 ota
.ends

.subckt fixture_ota_f0 inp inn out vdd
xdut inp inn out iref vdd 0 ota_f0
.ends

* One cell of each kind, driven at inp, serves both uses, because the
* output stage does not see which input carries the signal.

* A slow transient in place of a DC sweep, because signoff's HSPICE-compatible
* setup makes each DC point restart from source or gmin stepping. The input
* steps through nine levels, one a second, and the output ramps from 0.1 V
* below ground to 0.9 V above VCM in the middle 0.9 s of each, then returns.
* The margin below ground keeps the table wide enough for the overshoot of
* the model's 1.2 Vpp bracket of the 2 % THD search.
vid vid_src vcm_src pwl(0 -0.8 1 -0.8 1.002 -0.6 2 -0.6 2.002 -0.4 3 -0.4
+ 3.002 -0.2 4 -0.2 4.002 0.0 5 0.0 5.002 0.2 6 0.2
+ 6.002 0.4 7 0.4 7.002 0.6 8 0.6 8.002 0.8 9 0.8)
vout out_src vcm_src pwl(0 {-vcm-0.1} 0.05 {-vcm-0.1} 0.95 0.9 1 {-vcm-0.1}) r=0

rpa vid_src inp_a 10k
rna vcm_src inn_a 10k
xa inp_a inn_a out_a vdd fixture_ota
.nodeset v(xa.xdut.s1)={guess_source} v(xa.xdut.s2)={guess_source} v(xa.xdut.da)={guess_diode} v(xa.xdut.db)={guess_diode} v(xa.xdut.c)={guess_mirror_ch0} v(xa.xdut.kb)={guess_ncascode_ch0} v(xa.xdut.kc)={guess_ncascode_ch0} v(xa.xdut.qd)={guess_pcascode_ch0} v(xa.xdut.qo)={guess_pcascode_ch0} v(out_a)={vcm}
vhold_a out_a out_src 0

rpb vid_src inp_b 10k
rnb vcm_src inn_b 10k
xb inp_b inn_b out_b vdd fixture_ota_f0
.nodeset v(xb.xdut.s1)={guess_source} v(xb.xdut.s2)={guess_source} v(xb.xdut.da)={guess_diode} v(xb.xdut.db)={guess_diode} v(xb.xdut.c)={guess_mirror_ch0} v(xb.xdut.kb)={guess_ncascode_ch0} v(xb.xdut.kc)={guess_ncascode_ch0} v(xb.xdut.qd)={guess_pcascode_ch0} v(xb.xdut.qo)={guess_pcascode_ch0} v(out_b)={vcm}
vhold_b out_b out_src 0

.control
tran 5m 9 0 5m
let vid = v(vid_src) - v(vcm_src)
let out = v(out_src) - v(vcm_src)
wrdata model_swing.txt vid out i(vhold_a) i(vhold_b)
.endc
.end
