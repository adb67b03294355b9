# Supply rejection of every channel

## Failure

The ratio of the gain from IN to the gain from VDD to OUT at 618 Hz (channel_psrr, rejection_618_db) was 24.5 dB at slow, 70 C on ch0's extracted cells, against the own row's 40 dB, and nothing measured the lower channels. An AC run of the bank's schematic at tt, 27 C gave a gain from VDD of −27.3, −19.8 and −15.1 dB to OUT0, OUT1 and OUT2 at each channel's own centre. Three attempts at the output conductance of the mirrors alone (longer NMOS stacks, four times the mirror area, a self-biased cascode of the PMOS output) gained less than 0.5 dB on the schematic, because the largest path was capacitive.

## Cause

A supply tone reaches OUT through BP and LP, where the biquad turns a current j injected at f0 into about j/Gm, and every OTA of the channel adds its own. Four paths inject it.

1. The input pair and the diffusors sat in one n-well on VDD. Their gate capacitance to the well coupled VDD straight into the OTA inputs at BP and LP. The lower channels hold the inversion coefficient with 2 and 4 times the gate area at 1/2 and 1/4 of the current, so this path grew as 1/I and was 6 and 12 dB worse in ch1 and ch2.
2. Node c, the PMOS diode, follows VDD, so the output conductance of mnc turned the supply into a current through the PMOS diode, which mpo copies into the output. At slow, 70 C it was 0.47 nA/V in ch0's xin. The output conductance of mpo adds a little more.
3. Any capacitance from c to VSS draws jωC·vdd through the PMOS diode, which is copied to the output in the same way (wiring, the drain junction of the device at c).
4. The tails' current follows the supply through their output conductance and through VBP, which lags VDD by its capacitance to VSS over the gm of the bias diode. This current is common-mode and cancels in each OTA except for the mismatch of its two output paths.

## Fix

Paths 1 and 2 are closed, and 3 and 4 are what remains.

- Each side's input device and diffusor sits in an n-well on its own source, m1a and m2a on s1 and m1b and m2b on s2 (ciegm/cells.py). The gate capacitance to the well is then bootstrapped, and the wells' junctions go to VSS, where they load s1 and s2 by about 296 fF each in ch0's drawing. The sizing model derives K = 1 + r/(4n) for this connection (ciegm/sizing.py). A filtered well was rejected, because ch2's well net alone carries about 24 pF.
- mnc has a self-biased cascode, mkc, on the gate of mnc at 78 times its W/L in ch0, and diode b the same device, mkb, so that mdb and mnc see one drain voltage. No bias line is added. At slow, 70 C, 1.7 V, VCM 0.45 V and 1.8 times the nominal current node c sits at 0.25 V, where mkc leaves saturation, and the headroom rows still hold (below).
- mpd and mpo have lvt cascodes, mqd and mqo, on node c, whose VSG lies below that of mpd, so node c does not move.
- In the drawing node c runs over the n-well at VDD and rises from the NMOS array to the PMOS array in met1 straight between the drains of mkc and mqd, which leaves it 3.3 to 3.7 fF to VSS in ch0's extracted ota and ota_f0, against 17 to 20 fF before.

## Shares

The tables give the rejection at each channel's own centre at slow, 70 C, the worst case of the lower channels, with one change at a time made in a copy of the netlists of every OTA of the bank (`signoff sim signoff/bank.toml bank_psrr --corner slow --at temp=70 --schematic`). ch0's cells are schematics without wire loads in these runs, and the lower channels' carry their estimated wire loads, split by what each net faces in ch0's extraction (ciegm/cells.py).

The first table takes back what the fix did.

| Netlist change | ch0 (dB) | ch1 (dB) | ch2 (dB) |
|----------------|----------|----------|----------|
| none, as built | 48.3 | 45.6 | 43.4 |
| input wells back on VDD | 27.1 | 20.7 | 14.9 |
| mkb and mkc shorted | 34.9 | 34.8 | 34.2 |
| mqd and mqo shorted | 45.8 | 39.8 | 36.0 |
| all four cascodes shorted | 34.3 | 32.7 | 31.0 |

The second table removes the remaining paths one at a time.

| Netlist change | ch0 (dB) | ch1 (dB) | ch2 (dB) |
|----------------|----------|----------|----------|
| capacitance of c to VSS removed | 48.3 | 46.8 | 45.4 |
| capacitance of VBP to VSS removed | 48.8 | 45.8 | 43.5 |
| tails, bias bank and buffer source on a quiet supply | 61.8 | 50.0 | 44.7 |
| quiet tails and bias, and every wire load removed | 61.8 | 53.2 | 48.2 |

The residual path of ch0 is the tails through VBP: with the tails, the bias bank and the buffer's source on a quiet supply its rejection rises by 13.5 dB. In ch1 and ch2 the same change gains 4.4 and 1.3 dB, and taking away the capacitance of node c to VSS (4 and 8 fF of estimated wiring, the drain of mkc stays) gains 1.2 and 2.0 dB. What ch2 keeps with both removed and every wire load gone, 48.2 dB, belongs to the cascoded mirrors' own output conductance and junctions. ch2's PMOS cascodes matter most there (36.0 dB without them), because its PMOS mirrors carry a quarter of ch0's current.

## Margin

Before the lower channels are drawn, the schematic of the bank gives 48.3, 45.6 and 43.4 dB for ch0, ch1 and ch2 at slow, 70 C (the first row above), at least 43 dB for every channel. With ch0's redrawn cells extracted and the lower channels as schematics, `signoff sim signoff/bank.toml bank_psrr` gave 44.9 to 47.3 dB for ch0 (lowest at slow, 0 C), 45.5 to 46.7 dB for ch1 and 43.4 to 44.5 dB for ch2 (both lowest at slow, 70 C) over every corner at 0 and 70 C, and ch0's own row (channel_psrr) 45.6 to 47.6 dB at the slow and fast corners. The README gives the figures of the CI run, and doc/psrr.md the rejection of every channel from 20 Hz to 20 kHz (`make psrr`).

## Common-mode gain

The wells on the sources narrow the common-mode rejection of the OTAs. Driving both inputs of each OTA into its own integrating capacitor (ota_cm, recorded by `make psrr`), the common-mode gain on the schematic at tt, 27 C rose by 2.6 to 2.9 dB at the centre of each channel and by 2.2 to 4.9 dB at 20 kHz against the same netlists with the wells on VDD. The highest at a channel's centre over every corner is −18.6 dB, ota_ch2's at fast, 70 C. No row is set on it, and the channel rows, among them the centre gain and the pass band, hold with it.
