* model tone: output current of ota and ota_f0 under a 618 Hz tone
* ==============================================================================
* tone.sp    Large-signal dynamics of the cells for the channel model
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

* one bias bank for every copy, as in the channel
iref iref 0 100n
xbias iref trim0 trim1 trim2 trim3 trim4 vdd 0 bias

.subckt fixture_ota inp inn out vdd
xdut inp inn out iref vdd 0 ota
.ends

.subckt fixture_ota_f0 inp inn out vdd
xdut inp inn out iref vdd 0 ota_f0
.ends

* Each cell is driven as the biquad drives it, from inp or from inn, with
* the output held at VCM, so that the second harmonic of its current shows
* how its mirrors follow the signal. 0.2 V peak and 5 periods.
vsig sig vcm_src dc 0 sin(0 0.2 618)
vneg neg vcm_src dc 0 sin(0 -0.2 618)

rpa_p sig inp_a_p 10k
rna_p vcm_src inn_a_p 10k
xa_p inp_a_p inn_a_p out_a_p vdd fixture_ota
.nodeset v(xa_p.xdut.s1)={guess_source} v(xa_p.xdut.s2)={guess_source} v(xa_p.xdut.da)={guess_diode} v(xa_p.xdut.db)={guess_diode} v(xa_p.xdut.c)={guess_mirror_ch0} v(xa_p.xdut.kb)={guess_ncascode_ch0} v(xa_p.xdut.kc)={guess_ncascode_ch0} v(xa_p.xdut.qd)={guess_pcascode_ch0} v(xa_p.xdut.qo)={guess_pcascode_ch0} v(out_a_p)={vcm}
vhold_a_p out_a_p vcm_src 0

rpa_n vcm_src inp_a_n 10k
rna_n neg inn_a_n 10k
xa_n inp_a_n inn_a_n out_a_n vdd fixture_ota
.nodeset v(xa_n.xdut.s1)={guess_source} v(xa_n.xdut.s2)={guess_source} v(xa_n.xdut.da)={guess_diode} v(xa_n.xdut.db)={guess_diode} v(xa_n.xdut.c)={guess_mirror_ch0} v(xa_n.xdut.kb)={guess_ncascode_ch0} v(xa_n.xdut.kc)={guess_ncascode_ch0} v(xa_n.xdut.qd)={guess_pcascode_ch0} v(xa_n.xdut.qo)={guess_pcascode_ch0} v(out_a_n)={vcm}
vhold_a_n out_a_n vcm_src 0

rpb_p sig inp_b_p 10k
rnb_p vcm_src inn_b_p 10k
xb_p inp_b_p inn_b_p out_b_p vdd fixture_ota_f0
.nodeset v(xb_p.xdut.s1)={guess_source} v(xb_p.xdut.s2)={guess_source} v(xb_p.xdut.da)={guess_diode} v(xb_p.xdut.db)={guess_diode} v(xb_p.xdut.c)={guess_mirror_ch0} v(xb_p.xdut.kb)={guess_ncascode_ch0} v(xb_p.xdut.kc)={guess_ncascode_ch0} v(xb_p.xdut.qd)={guess_pcascode_ch0} v(xb_p.xdut.qo)={guess_pcascode_ch0} v(out_b_p)={vcm}
vhold_b_p out_b_p vcm_src 0

rpb_n vcm_src inp_b_n 10k
rnb_n neg inn_b_n 10k
xb_n inp_b_n inn_b_n out_b_n vdd fixture_ota_f0
.nodeset v(xb_n.xdut.s1)={guess_source} v(xb_n.xdut.s2)={guess_source} v(xb_n.xdut.da)={guess_diode} v(xb_n.xdut.db)={guess_diode} v(xb_n.xdut.c)={guess_mirror_ch0} v(xb_n.xdut.kb)={guess_ncascode_ch0} v(xb_n.xdut.kc)={guess_ncascode_ch0} v(xb_n.xdut.qd)={guess_pcascode_ch0} v(xb_n.xdut.qo)={guess_pcascode_ch0} v(out_b_n)={vcm}
vhold_b_n out_b_n vcm_src 0

.control
tran 2u 8.09m 0 5u
let vid = v(sig) - v(vcm_src)
wrdata model_tone.txt vid i(vhold_a_p) i(vhold_a_n) i(vhold_b_p) i(vhold_b_n)
.endc
.end
