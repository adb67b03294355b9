# Centre frequency out of reach at slow, 70 C

## Failure

At slow, 70 C (ss, 1.7 V, passives high) the centre frequency could not be brought to 618 Hz by raising the tail current. In `make integration` on the first drawn cells (extracted ota, ota_f0 and bias with the buffer schematic, VCM 0.50 V) f0 rose from 487.1 Hz at 100 nA of IREF to 577.9 Hz at 150 nA, then fell to 568.7 Hz at 180 nA, while Q fell from 1.408 to 1.278. With 0.1 V more supply f0 kept rising, so the limit was headroom at 1.7 V.

## Cause

An operating-point deck of the channel at slow, 70 C and 1.7 V, on the schematics at the nominal code, gave the margin vds − vdsat of the drain-side segment of each stack at 100, 150 and 180 nA of IREF, the worst of the four OTAs. The first device to leave saturation was mnc, the NMOS mirror of diode b, whose drain sits at node c, one PMOS diode drop below VDD. Its margin did not depend on VCM. The tails followed.

| Device, first cells | 100 nA (mV) | 150 nA (mV) | 180 nA (mV) |
|---------------------|-------------|-------------|-------------|
| mnc, VCM 0.45 or 0.50 V | 113 | −25 | −80 |
| mt1, VCM 0.45 V | 152 | 55 | 6 |
| mt1, VCM 0.50 V | 111 | 14 | −33 |

The NMOS mirrors ran at IC 9 on 151 um² legs. At 1.8 times the current and 70 C the PMOS diode stack (standard VT, body on VDD) takes 1.45 V, which leaves node c at 0.25 V, and mnc at IC 16 needs more than that. The NMOS output stacks, which were the first suspect, kept 230 mV or more.

## Fix

The NMOS mirrors now run at IC 2.3: four times the W/L, on 2.5 times the gate area (376 um² a leg), which lowers their saturation voltage and holds their offset share. The same deck gives, with the resized mirrors:

| Device, resized mirrors | 100 nA (mV) | 150 nA (mV) | 180 nA (mV) |
|-------------------------|-------------|-------------|-------------|
| mnc, VCM 0.45 V | 209 | 93 | 34 |
| mno, VCM 0.45 V | 264 | 245 | 236 |
| mt1, VCM 0.45 V | 146 | 48 | −3 |
| mt1, VCM 0.50 V | 105 | 7 | −41 |

The tails reach the edge of saturation at 1.8 times their current at VCM 0.45 V, but the channel still tunes. The headroom row (channel_headroom) gives a rise of f0 of 5.45 % from 1.65 to 1.8 times the nominal tail current and a centre gain of −0.89 dB at 1.8 times, at slow, 70 C, VCM 0.45 V on the extracted cells (`signoff sim signoff/ciegm.toml channel_headroom --corner slow --at temp=70 --at vcm=0.45`), and −0.95 dB on the schematics.

Three other mirror sizes were tried on the way, each on the schematic at tt:

| NMOS mirror legs | PMOS diode | ota, ota_f0 offset, 3σ (mV) | Outcome |
|------------------|------------|-----------------------------|---------|
| IC 9, 151 um² | lvt | 18.8, 20.8 | mnc keeps 248 mV at 180 nA, offset over 15 mV |
| IC 2.3, 603 um² | standard | 8.3, 8.9 | centre gain −1.02 dB at 1.8 times the current |
| IC 2.3, 301 um² | standard | 10.1, 14.4 | ota_f0 offset 0.6 mV inside its bound |
| IC 2.3, 451 um² | standard | 9.1, 13.1 | Q 1.515 at the bottom code at fast, 0 C |
| IC 2.3, 376 um² | standard | 9.5, 13.6 | kept |

The larger mirrors lower the mirror pole to about 14 kHz, so intcap's series resistor grew to 9 segments of 47 um (0.43 MOhm) (doc/notes/mirror-pole-lag.md). Because the resistor's phase advance grows with f0 while the mirror lag does not, Q falls as the code rises. The larger the mirrors, the larger the resistor and the wider this spread of Q, which must stay within 1.31 to 1.51 from the top code at slow, 70 C to the bottom code at fast, 0 C, and the largest mirrors also cost the centre gain at 1.8 times the current. The mirrors at 376 um² are the largest that keep that spread inside the window.

With the fix, the five-bit trim of the bias bank reaches 618 Hz at slow, 70 C: in the CI run that the README gives, the trim bench picks code 28 there, 623.5 Hz (+0.89 %) on the extracted cells with the MIM top plates counted once.

## After the input wells moved to the sources

With the wells of the input pairs on their sources and nothing else changed, the headroom row's centre gain at 1.8 times the nominal current fell to −1.05 dB on the schematic (`signoff sim signoff/ciegm.toml channel_headroom --corner slow --schematic`), outside ±1 dB. With the mirror cascodes in as well, Q at the top code at slow, 70 C read 1.309 on the schematic against at least 1.31. Gm rose by about 12 % with the body at the source, so f0 and with it the series resistor's phase advance rose, while the mirror lag did not. The capacitors went to 31.15 um for f0 and the series resistor from nine to seven segments for Q. On the extracted cells of the CI run the headroom row gives a rise of 3.75 % and −0.68 dB, and the top and bottom codes give Q of 1.348 and 1.489. At the headroom point node c sits at 0.25 V, where the cascode of mnc leaves saturation, which costs none of these rows.
