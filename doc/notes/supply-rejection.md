# Supply rejection short of 40 dB

## Failure

The ratio of the gain from IN to the gain from VDD to OUT at 618 Hz (channel_psrr, rejection_618_db) is 27.4 dB at tt on the schematic, against the own row's 40 dB. It was 25 dB in the integration figures of the first drawn channel.

## Cause

The buffer is not the path. Driving its supply alone moves OUT by 3e-5 of the tone. The tone reaches BP and LP, where the biquad turns an injected current j into v = j / Gm at f0 and the loop adds the currents of both nodes. Three paths inject it, and each was measured by taking it out of the schematic netlist of the tt run at 27 C and rerunning the deck:

| Netlist change | Rejection at 618 Hz (dB) |
|----------------|--------------------------|
| none | 27.4 |
| PMOS output mirror cascoded (lvt W 2 L 1, gate on node c, matched in the diode branch) | 27.5 |
| mnc cascoded (lvt W 2 L 1, gate held at 0.55 V) | 27.9 |
| both cascodes | 28.0 |
| n-well of the input pair and diffusors held at a quiet 1.8 V | 34.4 |
| n-well of m1a and m2a on s1, of m1b and m2b on s2 | 34.6 |
| quiet well and the PMOS output cascode | 35.1 |
| quiet well and both cascodes | 40.8 |

The largest path is capacitive. The input pair and the diffusors (about 300 um² of gate on each input) sit in the n-well on VDD, and in weak inversion much of their gate capacitance goes to the well, a fraction of a picofarad from each OTA input that BP or LP drives, against 28 pF to ground. The output conductance of the PMOS output mirror and of mnc, whose drain follows VDD through the PMOS diode, adds the rest. The cascode rows above use an ideal bias for mnc and were made to find the paths, not as a design.

## Attempts

1. Longer mdb and mnc stacks: 27.5 dB at tt, schematic.
2. Mirrors at four times the area: 27.8 dB at tt, schematic.
3. A cascoded PMOS output mirror, self-biased from node c through lvt cascodes, which costs no headroom of mnc: 27.5 dB at tt, schematic.

The first two attempts aimed at the output conductance alone and could not reach the capacitive path.

## Fix

Not made. A fix needs all three paths closed. The wells of the input pair must move off VDD to the sources, one well on s1 (m1a, m2a) and one on s2 (m1b, m2b), which splits the common-centroid array into two well islands. mnc needs a cascode, whose drain must then sit at least 0.2 V below node c, and at slow, 70 C, 1.7 V and 1.8 times the current node c is at 0.25 V (doc/notes/tuning-headroom.md), so the cascode of mnc costs the headroom that the trim needs. The row stays in signoff/pending with its best figure.
