* bank_idd: idle supply current of the bank and of each lower channel
* ==============================================================================
* bank_idd.sp    Supply currents, IREF excluded, at a trim code
* ==============================================================================
* The bank runs from one supply. ch1 and ch2 are run again alone, each with
* its own bias bank, supply and reference, for their own currents. As in
* channel_idd the transient starts from the operating point, averages over
* its last 2 ms and prints the drift between the two halves.

* KLU solves the same matrices as the default solver, about a quarter faster
.option num_threads=1 klu
.param vcm=0.50
.param code=17
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/ota_f0.spice
.include $ROOT/circuits/ota_ch1.spice
.include $ROOT/circuits/ota_f0_ch1.spice
.include $ROOT/circuits/ota_ch2.spice
.include $ROOT/circuits/ota_f0_ch2.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice
.include $ROOT/circuits/intcap.spice
.include $ROOT/circuits/intcap_ch1_bp.spice
.include $ROOT/circuits/intcap_ch1_lp.spice
.include $ROOT/circuits/intcap_ch2_bp.spice
.include $ROOT/circuits/intcap_ch2_lp.spice
.include $ROOT/circuits/biquad.spice
.include $ROOT/circuits/biquad_ch1.spice
.include $ROOT/circuits/biquad_ch2.spice
.include $ROOT/circuits/bank.spice
.include $ROOT/circuits/channel_ch1.spice
.include $ROOT/circuits/channel_ch2.spice
.include $ROOT/benches/code.sp
.include $ROOT/benches/guess.sp
.include $ROOT/benches/guess_bank.sp

* quiet input and analog ground through the source resistance
vcm vcm_src 0 {vcm}
vsig in_src vcm_src dc 0
rsi in_src in 10k
rsc vcm_src vcm 10k

* bank
vdd vdd 0 {vdd}
iref iref 0 100n
xdut in vcm iref trim0 trim1 trim2 trim3 trim4 out0 out1 out2 vdd 0 bank
cload0 out0 0 1p
cload1 out1 0 1p
cload2 out2 0 1p

* ch1 alone
vdd1 vdd1 0 {vdd}
iref1 iref1 0 100n
xch1 in vcm iref1 trim0 trim1 trim2 trim3 trim4 alone1 vdd1 0 channel_ch1
cload_alone1 alone1 0 1p

* first guesses, as in guess_channel_ch1.sp
.nodeset v(iref1)={guess_bias} v(xch1.xbias.s0)={vdd*(1 - bit0)} v(xch1.xbias.s1)={vdd*(1 - bit1)} v(xch1.xbias.s2)={vdd*(1 - bit2)} v(xch1.xbias.s3)={vdd*(1 - bit3)} v(xch1.xbias.s4)={vdd*(1 - bit4)}
.nodeset v(xch1.xbiquad.xin.s1)={guess_source} v(xch1.xbiquad.xin.s2)={guess_source} v(xch1.xbiquad.xin.da)={guess_diode} v(xch1.xbiquad.xin.db)={guess_diode} v(xch1.xbiquad.xin.c)={guess_mirror_ch1} v(xch1.xbiquad.xin.kb)={guess_ncascode_ch1} v(xch1.xbiquad.xin.kc)={guess_ncascode_ch1} v(xch1.xbiquad.xin.qd)={guess_pcascode_ch1} v(xch1.xbiquad.xin.qo)={guess_pcascode_ch1}
.nodeset v(xch1.xbiquad.xq.s1)={guess_source} v(xch1.xbiquad.xq.s2)={guess_source} v(xch1.xbiquad.xq.da)={guess_diode} v(xch1.xbiquad.xq.db)={guess_diode} v(xch1.xbiquad.xq.c)={guess_mirror_ch1} v(xch1.xbiquad.xq.kb)={guess_ncascode_ch1} v(xch1.xbiquad.xq.kc)={guess_ncascode_ch1} v(xch1.xbiquad.xq.qd)={guess_pcascode_ch1} v(xch1.xbiquad.xq.qo)={guess_pcascode_ch1}
.nodeset v(xch1.xbiquad.xlp.s1)={guess_source} v(xch1.xbiquad.xlp.s2)={guess_source} v(xch1.xbiquad.xlp.da)={guess_diode} v(xch1.xbiquad.xlp.db)={guess_diode} v(xch1.xbiquad.xlp.c)={guess_mirror_ch1} v(xch1.xbiquad.xlp.kb)={guess_ncascode_ch1} v(xch1.xbiquad.xlp.kc)={guess_ncascode_ch1} v(xch1.xbiquad.xlp.qd)={guess_pcascode_ch1} v(xch1.xbiquad.xlp.qo)={guess_pcascode_ch1}
.nodeset v(xch1.xbiquad.xfb.s1)={guess_source} v(xch1.xbiquad.xfb.s2)={guess_source} v(xch1.xbiquad.xfb.da)={guess_diode} v(xch1.xbiquad.xfb.db)={guess_diode} v(xch1.xbiquad.xfb.c)={guess_mirror_ch1} v(xch1.xbiquad.xfb.kb)={guess_ncascode_ch1} v(xch1.xbiquad.xfb.kc)={guess_ncascode_ch1} v(xch1.xbiquad.xfb.qd)={guess_pcascode_ch1} v(xch1.xbiquad.xfb.qo)={guess_pcascode_ch1}
.nodeset v(xch1.bp)={vcm} v(xch1.lp)={vcm} v(alone1)={guess_buffer}

* ch2 alone
vdd2 vdd2 0 {vdd}
iref2 iref2 0 100n
xch2 in vcm iref2 trim0 trim1 trim2 trim3 trim4 alone2 vdd2 0 channel_ch2
cload_alone2 alone2 0 1p

* first guesses, as in guess_channel_ch2.sp
.nodeset v(iref2)={guess_bias} v(xch2.xbias.s0)={vdd*(1 - bit0)} v(xch2.xbias.s1)={vdd*(1 - bit1)} v(xch2.xbias.s2)={vdd*(1 - bit2)} v(xch2.xbias.s3)={vdd*(1 - bit3)} v(xch2.xbias.s4)={vdd*(1 - bit4)}
.nodeset v(xch2.xbiquad.xin.s1)={guess_source} v(xch2.xbiquad.xin.s2)={guess_source} v(xch2.xbiquad.xin.da)={guess_diode} v(xch2.xbiquad.xin.db)={guess_diode} v(xch2.xbiquad.xin.c)={guess_mirror_ch2} v(xch2.xbiquad.xin.kb)={guess_ncascode_ch2} v(xch2.xbiquad.xin.kc)={guess_ncascode_ch2} v(xch2.xbiquad.xin.qd)={guess_pcascode_ch2} v(xch2.xbiquad.xin.qo)={guess_pcascode_ch2}
.nodeset v(xch2.xbiquad.xq.s1)={guess_source} v(xch2.xbiquad.xq.s2)={guess_source} v(xch2.xbiquad.xq.da)={guess_diode} v(xch2.xbiquad.xq.db)={guess_diode} v(xch2.xbiquad.xq.c)={guess_mirror_ch2} v(xch2.xbiquad.xq.kb)={guess_ncascode_ch2} v(xch2.xbiquad.xq.kc)={guess_ncascode_ch2} v(xch2.xbiquad.xq.qd)={guess_pcascode_ch2} v(xch2.xbiquad.xq.qo)={guess_pcascode_ch2}
.nodeset v(xch2.xbiquad.xlp.s1)={guess_source} v(xch2.xbiquad.xlp.s2)={guess_source} v(xch2.xbiquad.xlp.da)={guess_diode} v(xch2.xbiquad.xlp.db)={guess_diode} v(xch2.xbiquad.xlp.c)={guess_mirror_ch2} v(xch2.xbiquad.xlp.kb)={guess_ncascode_ch2} v(xch2.xbiquad.xlp.kc)={guess_ncascode_ch2} v(xch2.xbiquad.xlp.qd)={guess_pcascode_ch2} v(xch2.xbiquad.xlp.qo)={guess_pcascode_ch2}
.nodeset v(xch2.xbiquad.xfb.s1)={guess_source} v(xch2.xbiquad.xfb.s2)={guess_source} v(xch2.xbiquad.xfb.da)={guess_diode} v(xch2.xbiquad.xfb.db)={guess_diode} v(xch2.xbiquad.xfb.c)={guess_mirror_ch2} v(xch2.xbiquad.xfb.kb)={guess_ncascode_ch2} v(xch2.xbiquad.xfb.kc)={guess_ncascode_ch2} v(xch2.xbiquad.xfb.qd)={guess_pcascode_ch2} v(xch2.xbiquad.xfb.qo)={guess_pcascode_ch2}
.nodeset v(xch2.bp)={vcm} v(xch2.lp)={vcm} v(alone2)={guess_buffer}

.save i(vdd) i(vdd1) i(vdd2)

.control
tran 20u 4m 0 20u
meas tran early avg i(vdd) from=2m to=3m
meas tran late avg i(vdd) from=3m to=4m
meas tran late1 avg i(vdd1) from=3m to=4m
meas tran late2 avg i(vdd2) from=3m to=4m
let idd_ua = (-late - 100n)*1e6
let idd_drift_na = (early - late)*1e9
let idd_ch1_ua = (-late1 - 100n)*1e6
let idd_ch2_ua = (-late2 - 100n)*1e6
echo "idd_ua = $&idd_ua"
echo "idd_drift_na = $&idd_drift_na"
echo "idd_ch1_ua = $&idd_ch1_ua"
echo "idd_ch2_ua = $&idd_ch2_ua"
.endc
.end
