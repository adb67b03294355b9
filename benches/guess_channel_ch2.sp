* ==============================================================================
* guess_channel_ch2.sp    Operating-point guesses for the channel_ch2 xdut
* ==============================================================================
* The values are those of guess.sp, which the deck includes first.

.nodeset v(iref)={guess_bias} v(xdut.xbias.s0)={vdd*(1 - bit0)} v(xdut.xbias.s1)={vdd*(1 - bit1)} v(xdut.xbias.s2)={vdd*(1 - bit2)} v(xdut.xbias.s3)={vdd*(1 - bit3)} v(xdut.xbias.s4)={vdd*(1 - bit4)}
.nodeset v(xdut.xbiquad.xin.s1)={guess_source} v(xdut.xbiquad.xin.s2)={guess_source} v(xdut.xbiquad.xin.da)={guess_diode} v(xdut.xbiquad.xin.db)={guess_diode} v(xdut.xbiquad.xin.c)={guess_mirror_ch2} v(xdut.xbiquad.xin.kb)={guess_ncascode_ch2} v(xdut.xbiquad.xin.kc)={guess_ncascode_ch2} v(xdut.xbiquad.xin.qd)={guess_pcascode_ch2} v(xdut.xbiquad.xin.qo)={guess_pcascode_ch2}
.nodeset v(xdut.xbiquad.xq.s1)={guess_source} v(xdut.xbiquad.xq.s2)={guess_source} v(xdut.xbiquad.xq.da)={guess_diode} v(xdut.xbiquad.xq.db)={guess_diode} v(xdut.xbiquad.xq.c)={guess_mirror_ch2} v(xdut.xbiquad.xq.kb)={guess_ncascode_ch2} v(xdut.xbiquad.xq.kc)={guess_ncascode_ch2} v(xdut.xbiquad.xq.qd)={guess_pcascode_ch2} v(xdut.xbiquad.xq.qo)={guess_pcascode_ch2}
.nodeset v(xdut.xbiquad.xlp.s1)={guess_source} v(xdut.xbiquad.xlp.s2)={guess_source} v(xdut.xbiquad.xlp.da)={guess_diode} v(xdut.xbiquad.xlp.db)={guess_diode} v(xdut.xbiquad.xlp.c)={guess_mirror_ch2} v(xdut.xbiquad.xlp.kb)={guess_ncascode_ch2} v(xdut.xbiquad.xlp.kc)={guess_ncascode_ch2} v(xdut.xbiquad.xlp.qd)={guess_pcascode_ch2} v(xdut.xbiquad.xlp.qo)={guess_pcascode_ch2}
.nodeset v(xdut.xbiquad.xfb.s1)={guess_source} v(xdut.xbiquad.xfb.s2)={guess_source} v(xdut.xbiquad.xfb.da)={guess_diode} v(xdut.xbiquad.xfb.db)={guess_diode} v(xdut.xbiquad.xfb.c)={guess_mirror_ch2} v(xdut.xbiquad.xfb.kb)={guess_ncascode_ch2} v(xdut.xbiquad.xfb.kc)={guess_ncascode_ch2} v(xdut.xbiquad.xfb.qd)={guess_pcascode_ch2} v(xdut.xbiquad.xfb.qo)={guess_pcascode_ch2}
.nodeset v(xdut.bp)={vcm} v(xdut.lp)={vcm} v(out)={guess_buffer}
