# Offset of the lower channels' OTAs over its limit with ch0's mirrors

## Failure

In the first CI run of signoff/bank.toml the offset rows of ch2's OTAs missed: 3 sigma of 30 samples about the mean gave 17.30 mV for ota_ch2 and 15.23 mV for ota_f0_ch2 against ±15 mV, while ch1's OTAs gave 12.22 and 12.44 mV.

## Cause

The lower channels kept ch0's mirrors, so at a quarter of the current the NMOS mirrors run at IC 0.58 in place of 2.3 and the PMOS diode at 2.25 in place of 9. Their gm/I rises by 1.49 and 1.70 times, and with it their share of the input-referred offset, while the input pair's and tails' shares fall with their four times larger area. The sizing model's budget (ciegm/sizing.py) put ch0's 3 sigma at 9.45 mV with the NMOS mirrors at 1.67 mV each of sigma, and puts ch2's at 12.9 mV with them at 2.48 mV each and the PMOS mirror at 2.33 mV.

## Fix

ch2's NMOS mirrors take twice ch0's segments at its width (MIRROR_SEGMENTS in ciegm/cells.py): IC 1.15 on twice the area. `signoff sim signoff/bank.toml bank_offset --corner tt` over 30 samples then gave 10.43 mV for ota_ch2 and 9.39 mV for ota_f0_ch2. Doubling the PMOS mirrors' segments too gave 7.05 and 8.08 mV, but it lowers their pole as well, and was not kept. The longer NMOS mirrors lower their pole to about 0.42 of its value and raised ch2's Q, which its capacitors and series resistor then took back (doc/notes/bank-pin-capacitance.md).

The next CI run drew other samples for ch1, since the draws follow the devices of the whole deck, and ota_f0_ch1 missed at 15.15 mV (−11.61 mV at the other side). ch1 holds the same budget at twice ch2's current: with ch0's mirrors at IC 1.15 the sizing model puts 3 sigma at 10.9 mV, to which ota_f0's systematic offset of its 7:5 output mirrors adds about 2 mV. ch1's NMOS mirrors therefore take twice ch0's segments as well (IC 2.3, ch0's own), and its series resistor grew from 11 to 33 segments. The same bench then gave 8.34 mV for ota_ch1, 9.92 mV for ota_f0_ch1, 10.84 mV for ota_ch2 and 11.80 mV for ota_f0_ch2. In the CI run that the README gives, with a deck for each lower channel and so other draws, they are 8.34, 8.47, 11.59 and −10.93 mV.

## Margin over 100 samples

A 3 sigma read from 30 samples moves by about ±13 % with the draw, and every change of a netlist draws new samples, so every OTA is now sized for about 10 mV and `make offsets` reads each over 100 samples at tt. With the mirrors cascoded and ch2's PMOS mirrors still at ch0's size, that run gave −9.62 mV for ota_ch2 and −13.03 mV for ota_f0_ch2, whose PMOS diode runs at IC 2.2 and whose mirrors carry the largest share. ch2's PMOS mirrors now take twice ch0's segments too (IC 4.5 on twice the area). Its mirror lag is 87.8 us at tt in the model bench of the CI run that the README gives (78.3 us before the cascodes and the longer PMOS mirrors), and its series resistor was resized with its capacitors for it. ota_f0's systematic offset, about 2 mV from its 7:5 PMOS mirror, is set by the length of the output segments (doc/notes/pmos-stack-ratio.md). The README gives the run of `make offsets` on the present circuits.
