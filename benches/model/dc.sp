* model dc: output current of ota and ota_f0 against differential input
* ==============================================================================
* dc.sp    Gm(vid) curves for the channel model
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

* Each cell is swept from the input that carries the signal in the biquad,
* inp for xin and xlp, inn for xq and xfb, because the input common mode
* moves the other way in the two cases.
* The sweep is a slow transient ramp, because signoff's HSPICE-compatible
* setup makes each DC sweep point restart from source or gmin stepping.
* Charging currents at 1.6 V/s stay under 1e-4 of the output current. The
* lower channels' OTAs stop converging beyond 0.72 V (ch1) and 0.61 V (ch2)
* at tt, so their model sweeps them over 0.5 V (doc/notes/bank-dc-sweep.md).
.param span=0.8
vid vid_src vcm_src pwl(0 {-span} 0.02 {-span} 1.02 {span})

rpa_p vid_src inp_a_p 10k
rna_p vcm_src inn_a_p 10k
xa_p inp_a_p inn_a_p out_a_p vdd fixture_ota
.nodeset v(xa_p.xdut.s1)={guess_source} v(xa_p.xdut.s2)={guess_source} v(xa_p.xdut.da)={guess_diode} v(xa_p.xdut.db)={guess_diode} v(xa_p.xdut.c)={guess_mirror_ch0} v(xa_p.xdut.kb)={guess_ncascode_ch0} v(xa_p.xdut.kc)={guess_ncascode_ch0} v(xa_p.xdut.qd)={guess_pcascode_ch0} v(xa_p.xdut.qo)={guess_pcascode_ch0} v(out_a_p)={vcm}
vhold_a_p out_a_p vcm_src 0

rpa_n vcm_src inp_a_n 10k
rna_n vid_src inn_a_n 10k
xa_n inp_a_n inn_a_n out_a_n vdd fixture_ota
.nodeset v(xa_n.xdut.s1)={guess_source} v(xa_n.xdut.s2)={guess_source} v(xa_n.xdut.da)={guess_diode} v(xa_n.xdut.db)={guess_diode} v(xa_n.xdut.c)={guess_mirror_ch0} v(xa_n.xdut.kb)={guess_ncascode_ch0} v(xa_n.xdut.kc)={guess_ncascode_ch0} v(xa_n.xdut.qd)={guess_pcascode_ch0} v(xa_n.xdut.qo)={guess_pcascode_ch0} v(out_a_n)={vcm}
vhold_a_n out_a_n vcm_src 0

rpb_p vid_src inp_b_p 10k
rnb_p vcm_src inn_b_p 10k
xb_p inp_b_p inn_b_p out_b_p vdd fixture_ota_f0
.nodeset v(xb_p.xdut.s1)={guess_source} v(xb_p.xdut.s2)={guess_source} v(xb_p.xdut.da)={guess_diode} v(xb_p.xdut.db)={guess_diode} v(xb_p.xdut.c)={guess_mirror_ch0} v(xb_p.xdut.kb)={guess_ncascode_ch0} v(xb_p.xdut.kc)={guess_ncascode_ch0} v(xb_p.xdut.qd)={guess_pcascode_ch0} v(xb_p.xdut.qo)={guess_pcascode_ch0} v(out_b_p)={vcm}
vhold_b_p out_b_p vcm_src 0

rpb_n vcm_src inp_b_n 10k
rnb_n vid_src inn_b_n 10k
xb_n inp_b_n inn_b_n out_b_n vdd fixture_ota_f0
.nodeset v(xb_n.xdut.s1)={guess_source} v(xb_n.xdut.s2)={guess_source} v(xb_n.xdut.da)={guess_diode} v(xb_n.xdut.db)={guess_diode} v(xb_n.xdut.c)={guess_mirror_ch0} v(xb_n.xdut.kb)={guess_ncascode_ch0} v(xb_n.xdut.kc)={guess_ncascode_ch0} v(xb_n.xdut.qd)={guess_pcascode_ch0} v(xb_n.xdut.qo)={guess_pcascode_ch0} v(out_b_n)={vcm}
vhold_b_n out_b_n vcm_src 0

.control
tran 5m 1.02 0 5m
let vid = v(vid_src) - v(vcm_src)
wrdata model_dc.txt vid i(vhold_a_p) i(vhold_a_n) i(vhold_b_p) i(vhold_b_n)
.endc
.end
