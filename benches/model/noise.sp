* model noise: input-referred noise density of ota, ota_f0 and the buffer
* ==============================================================================
* noise.sp    Noise densities for the channel model
* ==============================================================================

* no KLU here, as ngspice runs no noise analysis with it
.option num_threads=1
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

* one bias bank for every copy, as in the channel; against a bank for each
* copy, the model's noise at tt moved from 101.90 to 101.88 uVrms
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

* Each output current is held at VCM and read by a CCVS, which makes no
* noise, so the noise taken at its node is that of the cell alone.
vsa sa vcm_src dc 0 ac 1
rpa sa inp_a 10k
rna vcm_src inn_a 10k
xa inp_a inn_a out_a vdd fixture_ota
.nodeset v(xa.xdut.s1)={guess_source} v(xa.xdut.s2)={guess_source} v(xa.xdut.da)={guess_diode} v(xa.xdut.db)={guess_diode} v(xa.xdut.c)={guess_mirror_ch0} v(xa.xdut.kb)={guess_ncascode_ch0} v(xa.xdut.kc)={guess_ncascode_ch0} v(xa.xdut.qd)={guess_pcascode_ch0} v(xa.xdut.qo)={guess_pcascode_ch0} v(out_a)={vcm}
vhold_a out_a vcm_src 0
hsense_a sense_a 0 vhold_a 1

vsb sb vcm_src dc 0 ac 1
rpb sb inp_b 10k
rnb vcm_src inn_b 10k
xb inp_b inn_b out_b vdd fixture_ota_f0
.nodeset v(xb.xdut.s1)={guess_source} v(xb.xdut.s2)={guess_source} v(xb.xdut.da)={guess_diode} v(xb.xdut.db)={guess_diode} v(xb.xdut.c)={guess_mirror_ch0} v(xb.xdut.kb)={guess_ncascode_ch0} v(xb.xdut.kc)={guess_ncascode_ch0} v(xb.xdut.qd)={guess_pcascode_ch0} v(xb.xdut.qo)={guess_pcascode_ch0} v(out_b)={vcm}
vhold_b out_b vcm_src 0
hsense_b sense_b 0 vhold_b 1

* buffer with its 1 pF load
vsc sc vcm_src dc 0 ac 1
rbuf sc buf_in 10k
xbuf buf_in buf_out vdd fixture_buffer
cload buf_out 0 1p

.control
noise v(sense_a) vsa dec 20 10 10k
setplot noise1
wrdata model_noise_ota.txt inoise_spectrum

noise v(sense_b) vsb dec 20 10 10k
setplot noise3
wrdata model_noise_ota_f0.txt inoise_spectrum

noise v(buf_out) vsc dec 20 10 10k
setplot noise5
wrdata model_noise_buffer.txt inoise_spectrum
.endc
.end
