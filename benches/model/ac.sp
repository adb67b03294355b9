* model ac: pin admittances and transadmittance of ota, ota_f0 and the buffer
* ==============================================================================
* ac.sp    Small-signal block figures for the channel model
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
.param pin_step=0.15
.csparam pin_step_v={pin_step}

* supply and analog ground
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}

* one bias bank for every copy, as in the channel; against a bank for each
* copy, the model at tt moved from 617.54 to 617.57 Hz and Q from 1.4446 to
* 1.4444 (model bench on the extracted cells), at a quarter of the run time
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

* ota: one pin driven in each copy, the others at VCM
vpa1 pa1 vcm_src dc 0 ac 1
rpa1 pa1 inp_a1 10k
rna1 vcm_src inn_a1 10k
voa1 oa1 vcm_src 0
roa1 oa1 out_a1 10k
xa1 inp_a1 inn_a1 out_a1 vdd fixture_ota
.nodeset v(xa1.xdut.s1)={guess_source} v(xa1.xdut.s2)={guess_source} v(xa1.xdut.da)={guess_diode} v(xa1.xdut.db)={guess_diode} v(xa1.xdut.c)={guess_mirror_ch0} v(xa1.xdut.kb)={guess_ncascode_ch0} v(xa1.xdut.kc)={guess_ncascode_ch0} v(xa1.xdut.qd)={guess_pcascode_ch0} v(xa1.xdut.qo)={guess_pcascode_ch0} v(out_a1)={vcm}

rpa2 vcm_src inp_a2 10k
vna2 na2 vcm_src dc 0 ac 1
rna2 na2 inn_a2 10k
voa2 oa2 vcm_src 0
roa2 oa2 out_a2 10k
xa2 inp_a2 inn_a2 out_a2 vdd fixture_ota
.nodeset v(xa2.xdut.s1)={guess_source} v(xa2.xdut.s2)={guess_source} v(xa2.xdut.da)={guess_diode} v(xa2.xdut.db)={guess_diode} v(xa2.xdut.c)={guess_mirror_ch0} v(xa2.xdut.kb)={guess_ncascode_ch0} v(xa2.xdut.kc)={guess_ncascode_ch0} v(xa2.xdut.qd)={guess_pcascode_ch0} v(xa2.xdut.qo)={guess_pcascode_ch0} v(out_a2)={vcm}

rpa3 vcm_src inp_a3 10k
rna3 vcm_src inn_a3 10k
voa3 oa3 vcm_src dc 0 ac 1
roa3 oa3 out_a3 10k
xa3 inp_a3 inn_a3 out_a3 vdd fixture_ota
.nodeset v(xa3.xdut.s1)={guess_source} v(xa3.xdut.s2)={guess_source} v(xa3.xdut.da)={guess_diode} v(xa3.xdut.db)={guess_diode} v(xa3.xdut.c)={guess_mirror_ch0} v(xa3.xdut.kb)={guess_ncascode_ch0} v(xa3.xdut.kc)={guess_ncascode_ch0} v(xa3.xdut.qd)={guess_pcascode_ch0} v(xa3.xdut.qo)={guess_pcascode_ch0} v(out_a3)={vcm}

* ota_f0: the same three copies
vpb1 pb1 vcm_src dc 0 ac 1
rpb1 pb1 inp_b1 10k
rnb1 vcm_src inn_b1 10k
vob1 ob1 vcm_src 0
rob1 ob1 out_b1 10k
xb1 inp_b1 inn_b1 out_b1 vdd fixture_ota_f0
.nodeset v(xb1.xdut.s1)={guess_source} v(xb1.xdut.s2)={guess_source} v(xb1.xdut.da)={guess_diode} v(xb1.xdut.db)={guess_diode} v(xb1.xdut.c)={guess_mirror_ch0} v(xb1.xdut.kb)={guess_ncascode_ch0} v(xb1.xdut.kc)={guess_ncascode_ch0} v(xb1.xdut.qd)={guess_pcascode_ch0} v(xb1.xdut.qo)={guess_pcascode_ch0} v(out_b1)={vcm}

rpb2 vcm_src inp_b2 10k
vnb2 nb2 vcm_src dc 0 ac 1
rnb2 nb2 inn_b2 10k
vob2 ob2 vcm_src 0
rob2 ob2 out_b2 10k
xb2 inp_b2 inn_b2 out_b2 vdd fixture_ota_f0
.nodeset v(xb2.xdut.s1)={guess_source} v(xb2.xdut.s2)={guess_source} v(xb2.xdut.da)={guess_diode} v(xb2.xdut.db)={guess_diode} v(xb2.xdut.c)={guess_mirror_ch0} v(xb2.xdut.kb)={guess_ncascode_ch0} v(xb2.xdut.kc)={guess_ncascode_ch0} v(xb2.xdut.qd)={guess_pcascode_ch0} v(xb2.xdut.qo)={guess_pcascode_ch0} v(out_b2)={vcm}

rpb3 vcm_src inp_b3 10k
rnb3 vcm_src inn_b3 10k
vob3 ob3 vcm_src dc 0 ac 1
rob3 ob3 out_b3 10k
xb3 inp_b3 inn_b3 out_b3 vdd fixture_ota_f0
.nodeset v(xb3.xdut.s1)={guess_source} v(xb3.xdut.s2)={guess_source} v(xb3.xdut.da)={guess_diode} v(xb3.xdut.db)={guess_diode} v(xb3.xdut.c)={guess_mirror_ch0} v(xb3.xdut.kb)={guess_ncascode_ch0} v(xb3.xdut.kc)={guess_ncascode_ch0} v(xb3.xdut.qd)={guess_pcascode_ch0} v(xb3.xdut.qo)={guess_pcascode_ch0} v(out_b3)={vcm}

* each driven pin again 0.15 V below and above VCM, for the slope and bend of
* its capacitance against its own voltage
vaplo saplo vcm_src dc {-pin_step} ac 1
rpaplo saplo inp_aplo 10k
rnaplo vcm_src inn_aplo 10k
voaplo oaplo vcm_src 0
roaplo oaplo out_aplo 10k
xaplo inp_aplo inn_aplo out_aplo vdd fixture_ota
.nodeset v(xaplo.xdut.s1)={guess_source} v(xaplo.xdut.s2)={guess_source} v(xaplo.xdut.da)={guess_diode} v(xaplo.xdut.db)={guess_diode} v(xaplo.xdut.c)={guess_mirror_ch0} v(xaplo.xdut.kb)={guess_ncascode_ch0} v(xaplo.xdut.kc)={guess_ncascode_ch0} v(xaplo.xdut.qd)={guess_pcascode_ch0} v(xaplo.xdut.qo)={guess_pcascode_ch0} v(out_aplo)={vcm}

vaphi saphi vcm_src dc {pin_step} ac 1
rpaphi saphi inp_aphi 10k
rnaphi vcm_src inn_aphi 10k
voaphi oaphi vcm_src 0
roaphi oaphi out_aphi 10k
xaphi inp_aphi inn_aphi out_aphi vdd fixture_ota
.nodeset v(xaphi.xdut.s1)={guess_source} v(xaphi.xdut.s2)={guess_source} v(xaphi.xdut.da)={guess_diode} v(xaphi.xdut.db)={guess_diode} v(xaphi.xdut.c)={guess_mirror_ch0} v(xaphi.xdut.kb)={guess_ncascode_ch0} v(xaphi.xdut.kc)={guess_ncascode_ch0} v(xaphi.xdut.qd)={guess_pcascode_ch0} v(xaphi.xdut.qo)={guess_pcascode_ch0} v(out_aphi)={vcm}

rpanlo vcm_src inp_anlo 10k
vanlo sanlo vcm_src dc {-pin_step} ac 1
rnanlo sanlo inn_anlo 10k
voanlo oanlo vcm_src 0
roanlo oanlo out_anlo 10k
xanlo inp_anlo inn_anlo out_anlo vdd fixture_ota
.nodeset v(xanlo.xdut.s1)={guess_source} v(xanlo.xdut.s2)={guess_source} v(xanlo.xdut.da)={guess_diode} v(xanlo.xdut.db)={guess_diode} v(xanlo.xdut.c)={guess_mirror_ch0} v(xanlo.xdut.kb)={guess_ncascode_ch0} v(xanlo.xdut.kc)={guess_ncascode_ch0} v(xanlo.xdut.qd)={guess_pcascode_ch0} v(xanlo.xdut.qo)={guess_pcascode_ch0} v(out_anlo)={vcm}

rpanhi vcm_src inp_anhi 10k
vanhi sanhi vcm_src dc {pin_step} ac 1
rnanhi sanhi inn_anhi 10k
voanhi oanhi vcm_src 0
roanhi oanhi out_anhi 10k
xanhi inp_anhi inn_anhi out_anhi vdd fixture_ota
.nodeset v(xanhi.xdut.s1)={guess_source} v(xanhi.xdut.s2)={guess_source} v(xanhi.xdut.da)={guess_diode} v(xanhi.xdut.db)={guess_diode} v(xanhi.xdut.c)={guess_mirror_ch0} v(xanhi.xdut.kb)={guess_ncascode_ch0} v(xanhi.xdut.kc)={guess_ncascode_ch0} v(xanhi.xdut.qd)={guess_pcascode_ch0} v(xanhi.xdut.qo)={guess_pcascode_ch0} v(out_anhi)={vcm}

vbplo sbplo vcm_src dc {-pin_step} ac 1
rpbplo sbplo inp_bplo 10k
rnbplo vcm_src inn_bplo 10k
vobplo obplo vcm_src 0
robplo obplo out_bplo 10k
xbplo inp_bplo inn_bplo out_bplo vdd fixture_ota_f0
.nodeset v(xbplo.xdut.s1)={guess_source} v(xbplo.xdut.s2)={guess_source} v(xbplo.xdut.da)={guess_diode} v(xbplo.xdut.db)={guess_diode} v(xbplo.xdut.c)={guess_mirror_ch0} v(xbplo.xdut.kb)={guess_ncascode_ch0} v(xbplo.xdut.kc)={guess_ncascode_ch0} v(xbplo.xdut.qd)={guess_pcascode_ch0} v(xbplo.xdut.qo)={guess_pcascode_ch0} v(out_bplo)={vcm}

vbphi sbphi vcm_src dc {pin_step} ac 1
rpbphi sbphi inp_bphi 10k
rnbphi vcm_src inn_bphi 10k
vobphi obphi vcm_src 0
robphi obphi out_bphi 10k
xbphi inp_bphi inn_bphi out_bphi vdd fixture_ota_f0
.nodeset v(xbphi.xdut.s1)={guess_source} v(xbphi.xdut.s2)={guess_source} v(xbphi.xdut.da)={guess_diode} v(xbphi.xdut.db)={guess_diode} v(xbphi.xdut.c)={guess_mirror_ch0} v(xbphi.xdut.kb)={guess_ncascode_ch0} v(xbphi.xdut.kc)={guess_ncascode_ch0} v(xbphi.xdut.qd)={guess_pcascode_ch0} v(xbphi.xdut.qo)={guess_pcascode_ch0} v(out_bphi)={vcm}

rpbnlo vcm_src inp_bnlo 10k
vbnlo sbnlo vcm_src dc {-pin_step} ac 1
rnbnlo sbnlo inn_bnlo 10k
vobnlo obnlo vcm_src 0
robnlo obnlo out_bnlo 10k
xbnlo inp_bnlo inn_bnlo out_bnlo vdd fixture_ota_f0
.nodeset v(xbnlo.xdut.s1)={guess_source} v(xbnlo.xdut.s2)={guess_source} v(xbnlo.xdut.da)={guess_diode} v(xbnlo.xdut.db)={guess_diode} v(xbnlo.xdut.c)={guess_mirror_ch0} v(xbnlo.xdut.kb)={guess_ncascode_ch0} v(xbnlo.xdut.kc)={guess_ncascode_ch0} v(xbnlo.xdut.qd)={guess_pcascode_ch0} v(xbnlo.xdut.qo)={guess_pcascode_ch0} v(out_bnlo)={vcm}

rpbnhi vcm_src inp_bnhi 10k
vbnhi sbnhi vcm_src dc {pin_step} ac 1
rnbnhi sbnhi inn_bnhi 10k
vobnhi obnhi vcm_src 0
robnhi obnhi out_bnhi 10k
xbnhi inp_bnhi inn_bnhi out_bnhi vdd fixture_ota_f0
.nodeset v(xbnhi.xdut.s1)={guess_source} v(xbnhi.xdut.s2)={guess_source} v(xbnhi.xdut.da)={guess_diode} v(xbnhi.xdut.db)={guess_diode} v(xbnhi.xdut.c)={guess_mirror_ch0} v(xbnhi.xdut.kb)={guess_ncascode_ch0} v(xbnhi.xdut.kc)={guess_ncascode_ch0} v(xbnhi.xdut.qd)={guess_pcascode_ch0} v(xbnhi.xdut.qo)={guess_pcascode_ch0} v(out_bnhi)={vcm}

* buffer driven at its input, 1 pF load
vbuf buf_src vcm_src dc 0 ac 1
rbuf buf_src buf_in 10k
xbuf buf_in buf_out vdd fixture_buffer
cload buf_out 0 1p

.control
ac dec 20 10 100k
echo "pin_step_v = $&pin_step_v"

* transadmittance from each input, pin admittances into each pin
let gm_p_ota    = i(voa1)/v(inp_a1)
let gm_n_ota    = i(voa2)/v(inn_a2)
let y_inp_ota   = -i(vpa1)/v(inp_a1)
let y_inn_ota   = -i(vna2)/v(inn_a2)
let y_out_ota   = -i(voa3)/v(out_a3)
let gm_p_ota_f0  = i(vob1)/v(inp_b1)
let gm_n_ota_f0  = i(vob2)/v(inn_b2)
let y_inp_ota_f0 = -i(vpb1)/v(inp_b1)
let y_inn_ota_f0 = -i(vnb2)/v(inn_b2)
let y_out_ota_f0 = -i(vob3)/v(out_b3)
let y_inp_lo_ota = -i(vaplo)/v(inp_aplo)
let y_inp_hi_ota = -i(vaphi)/v(inp_aphi)
let y_inn_lo_ota = -i(vanlo)/v(inn_anlo)
let y_inn_hi_ota = -i(vanhi)/v(inn_anhi)
let y_inp_lo_ota_f0 = -i(vbplo)/v(inp_bplo)
let y_inp_hi_ota_f0 = -i(vbphi)/v(inp_bphi)
let y_inn_lo_ota_f0 = -i(vbnlo)/v(inn_bnlo)
let y_inn_hi_ota_f0 = -i(vbnhi)/v(inn_bnhi)
let gain_buffer = v(buf_out)/v(buf_in)
let y_in_buffer = -i(vbuf)/v(buf_in)

wrdata model_ac_ota.txt gm_p_ota gm_n_ota y_inp_ota y_inn_ota y_out_ota
wrdata model_ac_ota_f0.txt gm_p_ota_f0 gm_n_ota_f0 y_inp_ota_f0 y_inn_ota_f0 y_out_ota_f0
wrdata model_ac_buffer.txt gain_buffer y_in_buffer
wrdata model_ac_pins_ota.txt y_inp_lo_ota y_inp_hi_ota y_inn_lo_ota y_inn_hi_ota
wrdata model_ac_pins_ota_f0.txt y_inp_lo_ota_f0 y_inp_hi_ota_f0 y_inn_lo_ota_f0 y_inn_hi_ota_f0
.endc
.end
