# Lower channels centred low by their own pin capacitance

## Failure

With ch0's intcap in all three channels and the tails, input pairs and diffusors of ch1 and ch2 at 2 and 4 times ch0's segments, `signoff sim signoff/bank.toml bank_ac --corner tt` gave ch1 at 293.75 Hz and ch2 at 134.86 Hz, against ch0's 616.6 Hz with the MIM top plates counted once. The ratios were 2.099 and 2.178 in place of 2, and ch2 missed its f0_typical_ch2 row (146.8 to 162.2 Hz) by 8 %.

## Cause

The tails carry exactly 1/2 and 1/4 of ch0's current from the same VBP, and Gm follows. The input pair and diffusors have 2 and 4 times the gate area, though, and their gates sit on BP and LP. The model bench reads 4.05 and 7.94 pF of pins at BP against ch0's 2.06 pF, and at LP about twice and four times ch0's 1.0 pF. Against the 28.4 pF of MIM that is 7 % and 20 % more node capacitance than in ch0, while Gm fell by exactly the current ratio. The plan had kept ch0's capacitors because it counted the MIM alone.

## Fix

The lower channels take their own intcap with smaller MIM units, typed out from ciegm/cells.py: 15 units of 29.75 um in ch1 (26.9 pF) and of 28.1 um in ch2 (24.0 pF). The loop capacitance then matches ch0's, and bank_ac at tt gives 308.16 Hz and 154.45 Hz, ratios of 2.001 and 1.995 with ch0 counted once. Over the corners and temperatures the ratio of ch0 to ch1 stays within 1.997 to 2.004 and that of ch1 to ch2 within 1.978 to 2.023, because the pin capacitance follows the gate oxide while the MIM follows its own corner.

The lower channels' series resistors were sized after the units, from each channel's own lag: 17 segments of 47 um in ch1 (Q 1.411 at tt) and 30 in ch2. ch2's lag is larger than the plan's EKV figure for its mirrors alone, because the input devices' larger drain and gate-drain capacitances load the mirror nodes, whose conductance fell with the current. With 38 segments ch2's Q was 1.413 but its centre gain −0.72 dB at tt and −0.93 dB at slow, 0 C, since the resistor's loss at BP weighs more there. 30 segments give Q 1.440 and −0.54 dB at tt and −0.73 dB at slow, 0 C, and the band edges stay within 1 % of 109.3 and 218.8 Hz.
