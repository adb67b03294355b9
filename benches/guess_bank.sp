* ==============================================================================
* guess_bank.sp    Operating-point guesses for the bank xdut
* ==============================================================================
* The values are those of guess.sp, which the deck includes first.

* bias bank
.nodeset v(iref)={guess_bias} v(xdut.xbias.s0)={vdd*(1 - bit0)} v(xdut.xbias.s1)={vdd*(1 - bit1)} v(xdut.xbias.s2)={vdd*(1 - bit2)} v(xdut.xbias.s3)={vdd*(1 - bit3)} v(xdut.xbias.s4)={vdd*(1 - bit4)}

* ch0
.nodeset v(xdut.xbiquad0.xin.s1)={guess_source} v(xdut.xbiquad0.xin.s2)={guess_source} v(xdut.xbiquad0.xin.da)={guess_diode} v(xdut.xbiquad0.xin.db)={guess_diode} v(xdut.xbiquad0.xin.c)={guess_mirror_ch0} v(xdut.xbiquad0.xin.kb)={guess_ncascode_ch0} v(xdut.xbiquad0.xin.kc)={guess_ncascode_ch0} v(xdut.xbiquad0.xin.qd)={guess_pcascode_ch0} v(xdut.xbiquad0.xin.qo)={guess_pcascode_ch0}
.nodeset v(xdut.xbiquad0.xq.s1)={guess_source} v(xdut.xbiquad0.xq.s2)={guess_source} v(xdut.xbiquad0.xq.da)={guess_diode} v(xdut.xbiquad0.xq.db)={guess_diode} v(xdut.xbiquad0.xq.c)={guess_mirror_ch0} v(xdut.xbiquad0.xq.kb)={guess_ncascode_ch0} v(xdut.xbiquad0.xq.kc)={guess_ncascode_ch0} v(xdut.xbiquad0.xq.qd)={guess_pcascode_ch0} v(xdut.xbiquad0.xq.qo)={guess_pcascode_ch0}
.nodeset v(xdut.xbiquad0.xlp.s1)={guess_source} v(xdut.xbiquad0.xlp.s2)={guess_source} v(xdut.xbiquad0.xlp.da)={guess_diode} v(xdut.xbiquad0.xlp.db)={guess_diode} v(xdut.xbiquad0.xlp.c)={guess_mirror_ch0} v(xdut.xbiquad0.xlp.kb)={guess_ncascode_ch0} v(xdut.xbiquad0.xlp.kc)={guess_ncascode_ch0} v(xdut.xbiquad0.xlp.qd)={guess_pcascode_ch0} v(xdut.xbiquad0.xlp.qo)={guess_pcascode_ch0}
.nodeset v(xdut.xbiquad0.xfb.s1)={guess_source} v(xdut.xbiquad0.xfb.s2)={guess_source} v(xdut.xbiquad0.xfb.da)={guess_diode} v(xdut.xbiquad0.xfb.db)={guess_diode} v(xdut.xbiquad0.xfb.c)={guess_mirror_ch0} v(xdut.xbiquad0.xfb.kb)={guess_ncascode_ch0} v(xdut.xbiquad0.xfb.kc)={guess_ncascode_ch0} v(xdut.xbiquad0.xfb.qd)={guess_pcascode_ch0} v(xdut.xbiquad0.xfb.qo)={guess_pcascode_ch0}
.nodeset v(xdut.bp0)={vcm} v(xdut.lp0)={vcm} v(out0)={guess_buffer}

* ch1
.nodeset v(xdut.xbiquad1.xin.s1)={guess_source} v(xdut.xbiquad1.xin.s2)={guess_source} v(xdut.xbiquad1.xin.da)={guess_diode} v(xdut.xbiquad1.xin.db)={guess_diode} v(xdut.xbiquad1.xin.c)={guess_mirror_ch1} v(xdut.xbiquad1.xin.kb)={guess_ncascode_ch1} v(xdut.xbiquad1.xin.kc)={guess_ncascode_ch1} v(xdut.xbiquad1.xin.qd)={guess_pcascode_ch1} v(xdut.xbiquad1.xin.qo)={guess_pcascode_ch1}
.nodeset v(xdut.xbiquad1.xq.s1)={guess_source} v(xdut.xbiquad1.xq.s2)={guess_source} v(xdut.xbiquad1.xq.da)={guess_diode} v(xdut.xbiquad1.xq.db)={guess_diode} v(xdut.xbiquad1.xq.c)={guess_mirror_ch1} v(xdut.xbiquad1.xq.kb)={guess_ncascode_ch1} v(xdut.xbiquad1.xq.kc)={guess_ncascode_ch1} v(xdut.xbiquad1.xq.qd)={guess_pcascode_ch1} v(xdut.xbiquad1.xq.qo)={guess_pcascode_ch1}
.nodeset v(xdut.xbiquad1.xlp.s1)={guess_source} v(xdut.xbiquad1.xlp.s2)={guess_source} v(xdut.xbiquad1.xlp.da)={guess_diode} v(xdut.xbiquad1.xlp.db)={guess_diode} v(xdut.xbiquad1.xlp.c)={guess_mirror_ch1} v(xdut.xbiquad1.xlp.kb)={guess_ncascode_ch1} v(xdut.xbiquad1.xlp.kc)={guess_ncascode_ch1} v(xdut.xbiquad1.xlp.qd)={guess_pcascode_ch1} v(xdut.xbiquad1.xlp.qo)={guess_pcascode_ch1}
.nodeset v(xdut.xbiquad1.xfb.s1)={guess_source} v(xdut.xbiquad1.xfb.s2)={guess_source} v(xdut.xbiquad1.xfb.da)={guess_diode} v(xdut.xbiquad1.xfb.db)={guess_diode} v(xdut.xbiquad1.xfb.c)={guess_mirror_ch1} v(xdut.xbiquad1.xfb.kb)={guess_ncascode_ch1} v(xdut.xbiquad1.xfb.kc)={guess_ncascode_ch1} v(xdut.xbiquad1.xfb.qd)={guess_pcascode_ch1} v(xdut.xbiquad1.xfb.qo)={guess_pcascode_ch1}
.nodeset v(xdut.bp1)={vcm} v(xdut.lp1)={vcm} v(out1)={guess_buffer}

* ch2
.nodeset v(xdut.xbiquad2.xin.s1)={guess_source} v(xdut.xbiquad2.xin.s2)={guess_source} v(xdut.xbiquad2.xin.da)={guess_diode} v(xdut.xbiquad2.xin.db)={guess_diode} v(xdut.xbiquad2.xin.c)={guess_mirror_ch2} v(xdut.xbiquad2.xin.kb)={guess_ncascode_ch2} v(xdut.xbiquad2.xin.kc)={guess_ncascode_ch2} v(xdut.xbiquad2.xin.qd)={guess_pcascode_ch2} v(xdut.xbiquad2.xin.qo)={guess_pcascode_ch2}
.nodeset v(xdut.xbiquad2.xq.s1)={guess_source} v(xdut.xbiquad2.xq.s2)={guess_source} v(xdut.xbiquad2.xq.da)={guess_diode} v(xdut.xbiquad2.xq.db)={guess_diode} v(xdut.xbiquad2.xq.c)={guess_mirror_ch2} v(xdut.xbiquad2.xq.kb)={guess_ncascode_ch2} v(xdut.xbiquad2.xq.kc)={guess_ncascode_ch2} v(xdut.xbiquad2.xq.qd)={guess_pcascode_ch2} v(xdut.xbiquad2.xq.qo)={guess_pcascode_ch2}
.nodeset v(xdut.xbiquad2.xlp.s1)={guess_source} v(xdut.xbiquad2.xlp.s2)={guess_source} v(xdut.xbiquad2.xlp.da)={guess_diode} v(xdut.xbiquad2.xlp.db)={guess_diode} v(xdut.xbiquad2.xlp.c)={guess_mirror_ch2} v(xdut.xbiquad2.xlp.kb)={guess_ncascode_ch2} v(xdut.xbiquad2.xlp.kc)={guess_ncascode_ch2} v(xdut.xbiquad2.xlp.qd)={guess_pcascode_ch2} v(xdut.xbiquad2.xlp.qo)={guess_pcascode_ch2}
.nodeset v(xdut.xbiquad2.xfb.s1)={guess_source} v(xdut.xbiquad2.xfb.s2)={guess_source} v(xdut.xbiquad2.xfb.da)={guess_diode} v(xdut.xbiquad2.xfb.db)={guess_diode} v(xdut.xbiquad2.xfb.c)={guess_mirror_ch2} v(xdut.xbiquad2.xfb.kb)={guess_ncascode_ch2} v(xdut.xbiquad2.xfb.kc)={guess_ncascode_ch2} v(xdut.xbiquad2.xfb.qd)={guess_pcascode_ch2} v(xdut.xbiquad2.xfb.qo)={guess_pcascode_ch2}
.nodeset v(xdut.bp2)={vcm} v(xdut.lp2)={vcm} v(out2)={guess_buffer}
