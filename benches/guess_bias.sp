* ==============================================================================
* guess_bias.sp    Operating-point guesses for the bias bank xbias
* ==============================================================================
* The values are those of guess.sp, which the deck includes first. The deck
* guesses its own OTAs.

.nodeset v(iref)={guess_bias} v(xbias.s0)={vdd*(1 - bit0)} v(xbias.s1)={vdd*(1 - bit1)} v(xbias.s2)={vdd*(1 - bit2)} v(xbias.s3)={vdd*(1 - bit3)} v(xbias.s4)={vdd*(1 - bit4)}
