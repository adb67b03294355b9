* model ac: pin admittances and transadmittance of ota, ota_f0 and the buffer
* ==============================================================================
* ac.sp    Small-signal block figures for the channel model
* ==============================================================================

.option num_threads=1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vcm=0.50

* supply and analog ground
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}

* one cell with its own bias bank, so no copy reaches another through VBP
.subckt fixture_ota inp inn out vdd
iref iref 0 100n
xbias iref vdd 0 bias
xdut inp inn out iref vdd 0 ota
.ends

.subckt fixture_ota_f0 inp inn out vdd
iref iref 0 100n
xbias iref vdd 0 bias
xdut inp inn out iref vdd 0 ota_f0
.ends

.subckt fixture_buffer in out vdd
iref iref 0 100n
xbias iref vdd 0 bias
xdut in out iref vdd 0 buffer
.ends

* ota: one pin driven in each copy, the others at VCM
vpa1 pa1 vcm_src dc 0 ac 1
rpa1 pa1 inp_a1 10k
rna1 vcm_src inn_a1 10k
voa1 oa1 vcm_src 0
roa1 oa1 out_a1 10k
xa1 inp_a1 inn_a1 out_a1 vdd fixture_ota

rpa2 vcm_src inp_a2 10k
vna2 na2 vcm_src dc 0 ac 1
rna2 na2 inn_a2 10k
voa2 oa2 vcm_src 0
roa2 oa2 out_a2 10k
xa2 inp_a2 inn_a2 out_a2 vdd fixture_ota

rpa3 vcm_src inp_a3 10k
rna3 vcm_src inn_a3 10k
voa3 oa3 vcm_src dc 0 ac 1
roa3 oa3 out_a3 10k
xa3 inp_a3 inn_a3 out_a3 vdd fixture_ota

* ota_f0: the same three copies
vpb1 pb1 vcm_src dc 0 ac 1
rpb1 pb1 inp_b1 10k
rnb1 vcm_src inn_b1 10k
vob1 ob1 vcm_src 0
rob1 ob1 out_b1 10k
xb1 inp_b1 inn_b1 out_b1 vdd fixture_ota_f0

rpb2 vcm_src inp_b2 10k
vnb2 nb2 vcm_src dc 0 ac 1
rnb2 nb2 inn_b2 10k
vob2 ob2 vcm_src 0
rob2 ob2 out_b2 10k
xb2 inp_b2 inn_b2 out_b2 vdd fixture_ota_f0

rpb3 vcm_src inp_b3 10k
rnb3 vcm_src inn_b3 10k
vob3 ob3 vcm_src dc 0 ac 1
rob3 ob3 out_b3 10k
xb3 inp_b3 inn_b3 out_b3 vdd fixture_ota_f0

* buffer driven at its input, 1 pF load
vbuf buf_src vcm_src dc 0 ac 1
rbuf buf_src buf_in 10k
xbuf buf_in buf_out vdd fixture_buffer
cload buf_out 0 1p

.control
ac dec 20 10 100k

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
let gain_buffer = v(buf_out)/v(buf_in)
let y_in_buffer = -i(vbuf)/v(buf_in)

wrdata model_ac_ota.txt gm_p_ota gm_n_ota y_inp_ota y_inn_ota y_out_ota
wrdata model_ac_ota_f0.txt gm_p_ota_f0 gm_n_ota_f0 y_inp_ota_f0 y_inn_ota_f0 y_out_ota_f0
wrdata model_ac_buffer.txt gain_buffer y_in_buffer
.endc
.end
