# Lower channels centred low and damped by their own pins

## Failure

With ch0's intcap in all three channels and the tails, input pairs and diffusors of ch1 and ch2 at 2 and 4 times ch0's segments, `signoff sim signoff/bank.toml bank_ac --corner tt` gave ch1 at 293.75 Hz and ch2 at 134.86 Hz, against ch0's 616.6 Hz with the MIM top plates counted once. The ratios were 2.099 and 2.178 in place of 2, and ch2 missed its f0_typical_ch2 row (146.8 to 162.2 Hz) by 8 %.

## Cause

The tails carry exactly 1/2 and 1/4 of ch0's current from the same VBP, and Gm follows. The input pair and diffusors have 2 and 4 times the gate area, though, and their gates sit on BP and LP. The model bench reads 4.05 and 7.94 pF of pins at BP against ch0's 2.06 pF, and LP, which carries one OTA input to BP's two, about half as much. Against 28.4 pF of MIM that is 7 % and 20 % more node capacitance than in ch0, while Gm fell by exactly the current ratio. The plan had kept ch0's capacitors because it counted the MIM alone.

## Attempts

1. Smaller MIM units, equal at both nodes: 15 units of 29.75 um in ch1 (26.9 pF) and 28.1 um in ch2 (24.0 pF), with 17 and 30 res_high_po segments for Q. bank_ac at tt gave 308.16 and 154.45 Hz, ratios 2.001 and 1.995, but the centre gain was −0.44 dB in ch1 and −0.54 dB in ch2 (−0.73 dB at slow, 0 C), against −0.27 dB in ch0, and with 38 segments ch2 reached Q 1.413 only at −0.72 dB (−0.93 dB at slow, 0 C). At f0 the centre gain is Gm_in/(ω·C_bp) · Q, and ω·C_bp exceeds the loop's ω·sqrt(C_bp·C_lp) by sqrt(C_bp/C_lp), which the pins raised to 1.067 in ch2 (0.57 dB) against 1.018 in ch0.
2. ch2's NMOS mirrors then took twice ch0's segments for the offset (doc/notes/bank-offset.md). Their pole fell to about 0.42 of its former value, and with 30 segments ch2's Q rose to 1.623 and its gain to +0.58 dB.
3. A capacitor of its own at each node, the units at BP smaller than at LP by the difference of the pins: 29.30 and 30.42 um in ch1, 27.06 and 29.43 um in ch2. Both nodes then carry about the same capacitance, and the series resistors were sized from each channel's own lag: 11 segments in ch1 and 54 in ch2 (50 gave Q 1.432 and 60 gave 1.397). bank_ac at tt gave ch1 307.32 Hz, Q 1.411, −0.12 dB and ch2 153.57 Hz, Q 1.413, −0.04 dB.

## Fix

The third attempt is built (ciegm/cells.py, circuits/intcap_ch1_bp.spice to intcap_ch2_lp.spice). When ch1's NMOS mirrors took twice ch0's segments as well (doc/notes/bank-offset.md), its units became 29.27 and 30.39 um and its resistor 33 segments (22 gave Q 1.518 and 32 gave 1.424). bank_ac at tt then gives ch1 308.20 Hz, Q 1.416, −0.04 dB and ch2 153.57 Hz, Q 1.413, −0.04 dB, ratios of 2.001 and 2.007 with ch0 counted once. At slow, 0 C, where ch0's centre gain is lowest (−0.55 dB), ch1 and ch2 give −0.53 and −0.40 dB.
