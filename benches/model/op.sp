* model op: follower offsets of ota and ota_f0, level shift of the buffer
* ==============================================================================
* op.sp    Operating point figures for the channel model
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

.subckt fixture_buffer in out vdd
xdut in out iref vdd 0 buffer
.ends

* followers loaded as the loop sees them
rfa vcm_src vcm_fa 10k
xfa vcm_fa fol_a fol_a vdd fixture_ota
.nodeset v(xfa.xdut.s1)={guess_source} v(xfa.xdut.s2)={guess_source} v(xfa.xdut.da)={guess_diode} v(xfa.xdut.db)={guess_diode} v(xfa.xdut.c)={guess_mirror_ch0} v(xfa.xdut.kb)={guess_ncascode_ch0} v(xfa.xdut.kc)={guess_ncascode_ch0} v(xfa.xdut.qd)={guess_pcascode_ch0} v(xfa.xdut.qo)={guess_pcascode_ch0} v(fol_a)={vcm}
xfa_next fol_a vcm_fa nc_fa vdd fixture_ota
.nodeset v(xfa_next.xdut.s1)={guess_source} v(xfa_next.xdut.s2)={guess_source} v(xfa_next.xdut.da)={guess_diode} v(xfa_next.xdut.db)={guess_diode} v(xfa_next.xdut.c)={guess_mirror_ch0} v(xfa_next.xdut.kb)={guess_ncascode_ch0} v(xfa_next.xdut.kc)={guess_ncascode_ch0} v(xfa_next.xdut.qd)={guess_pcascode_ch0} v(xfa_next.xdut.qo)={guess_pcascode_ch0} v(nc_fa)={vcm}
xfa_int fol_a 0 intcap

rfb vcm_src vcm_fb 10k
xfb vcm_fb fol_b fol_b vdd fixture_ota_f0
.nodeset v(xfb.xdut.s1)={guess_source} v(xfb.xdut.s2)={guess_source} v(xfb.xdut.da)={guess_diode} v(xfb.xdut.db)={guess_diode} v(xfb.xdut.c)={guess_mirror_ch0} v(xfb.xdut.kb)={guess_ncascode_ch0} v(xfb.xdut.kc)={guess_ncascode_ch0} v(xfb.xdut.qd)={guess_pcascode_ch0} v(xfb.xdut.qo)={guess_pcascode_ch0} v(fol_b)={vcm}
xfb_next vcm_fb fol_b nc_fb vdd fixture_ota_f0
.nodeset v(xfb_next.xdut.s1)={guess_source} v(xfb_next.xdut.s2)={guess_source} v(xfb_next.xdut.da)={guess_diode} v(xfb_next.xdut.db)={guess_diode} v(xfb_next.xdut.c)={guess_mirror_ch0} v(xfb_next.xdut.kb)={guess_ncascode_ch0} v(xfb_next.xdut.kc)={guess_ncascode_ch0} v(xfb_next.xdut.qd)={guess_pcascode_ch0} v(xfb_next.xdut.qo)={guess_pcascode_ch0} v(nc_fb)={vcm}
xfb_int fol_b 0 intcap

* buffer at VCM with its 1 pF load
vbuf buf_src vcm_src 0
rbuf buf_src buf_in 10k
xbuf buf_in buf_out vdd fixture_buffer
cload buf_out 0 1p

.control
op
let vos_ota_mv = (v(fol_a) - v(vcm_fa))*1e3
let vos_ota_f0_mv = (v(fol_b) - v(vcm_fb))*1e3
let shift_buffer_mv = (v(buf_out) - v(buf_in))*1e3
echo "vos_ota_mv = $&vos_ota_mv"
echo "vos_ota_f0_mv = $&vos_ota_f0_mv"
echo "shift_buffer_mv = $&shift_buffer_mv"
.endc
.end
