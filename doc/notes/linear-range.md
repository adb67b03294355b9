# Linear range of the OTA input stage

## Failure

The first cut of the OTA kept Gm within 10 % over only 215.9 mVpp at slow, 0 C, against the 400 mVpp of the gm_linear_range row. Sweeps of the ota_dc deck with the diffusor ratio from 2 to 35 moved the range by less than 15 mVpp, and raising the inversion coefficient of M1 to 11 bought little before the source-gate voltage of M1 took the tails' headroom at 1.7 V.

## Cause

The diffusors were wired in series through a node x, m2a from S1 to x and m2b from x to S2, each gated by its own side's input. For that wiring the EKV solution of the four devices is an identity: the output is S2/(S1 + S2) times that of a plain pair of M1 at the tail current, at any inversion level. The diffusors only divided Gm and left the 10 % range at M1's own, which grows as n·UT·√IC and not with the ratio.

## Fix

Krummenacher's pair joins each diffusor across the two sources: m2a from S1 to S2 gated by INP and m2b from S1 to S2 gated by INN, in parallel, with no node x. At balance both diffusors sit at VDS = 0 and form a conductance between the sources that falls as the pair unbalances, which counters the compression of M1. The small-signal attenuation is K = gm1/Gm = 1 + (S1/S2)/4 at every inversion level, and in weak inversion the Gm curve has no second-order term at S1/S2 = 2. ciegm/sizing.py solves the four devices for this wiring and picks S1/S2 = 6, the widest smallest range over IC 2.5 to 4.6 with the Gm peak under +5 % at IC 3.5 (887 mVpp at IC 3.5 in the model). M1 is four segments of 1.5 × 20 um (IC 3.4, 120 um² for the offset budget) and each diffusor twelve segments of 0.75 × 20 um. The capacitor units grew from 30.2 to 30.6 um and the series resistor fell from four to three segments to re-centre f0 and Q for the new Gm.

The table gives the worst range of ota_dc over tt, slow and fast at 0 and 70 C, from `signoff sim` on the schematic for the trials and `signoff run signoff/ciegm.toml` with the extracted ota for the present design.

| Input stage | Gm at zero input | Worst range | Where | Largest Gm peak |
|---|---|---|---|---|
| first cut, series diffusors, M1 at IC 11 | 70 to 83 nS | 215.9 mVpp | slow, 0 C | none |
| across the sources, S1/S2 = 5 (ten 0.75 um segments) | 81 to 96 nS | 490.8 mVpp | slow, 0 C | +2.1 % |
| across the sources, S1/S2 = 6, tails at IC 9 | 73 to 88 nS | 596.6 mVpp | slow, 0 C | +6.0 % (tt, 0 C) |
| across the sources, S1/S2 = 6, tails twice as wide (IC 4.5), present | 72 to 88 nS | 652.0 mVpp | slow, 0 C | +6.3 % (slow, 0 C) |

With tails at IC 9 the worst case was bounded on the positive side (+298 mV at slow, 0 C), where INP rises, S1 follows it and the tail at 1.7 V leaves saturation. The negative side reached 440 mV there, so the 600 mVpp stretch row was missed by 3.4 mVpp at that one point and met at the five others. Doubling the width of every tail unit (and of the bias diode units and the buffer's source, which mirror them) halves their IC and lowers their saturation voltage. A `signoff sim` of ota_dc on the schematic at the six corner and temperature points gave 652.3 mVpp at slow, 0 C, and the drawn cells followed. The tails then sit below the IC of 8 to 10 that the offset budget assumed, but the doubled area more than pays for the higher gm/ID, and the 3 sigma offset of the drawn ota stays at 9.34 mV. The cells grew by 567 um² (ota) and 784 um² (bias).

## Wells on the sources

The input devices and diffusors later moved from the one n-well on VDD into n-wells on their own sources, m1a and m2a on S1 and m1b and m2b on S2, to take their gate capacitance off the supply (doc/notes/supply-rejection.md). With the body at the source, M1's source conductance is gm1 itself rather than n·gm1, so the same diffusor conductance attenuates less: K = 1 + (S1/S2)/(4n), with n the body factor gms/gm of the input stack, 1.23 at 25 nA in the kit's models. ciegm/sizing.py solves the four devices with each body on its own source. Its Gm for the drawn S1/S2 = 6 is 84.8 nS against 83.9 nS from ota_dc at tt, 27 C, about 12 % above the former 75 nS, and the capacitors grew to 31.15 um to keep f0. The model's range comes out conservative beside the simulated one, because gm/ID and gms/ID imply different inversion levels on this kit, and it prefers S1/S2 = 7. The cells keep S1/S2 = 6, whose simulated 10 % range stays above 650 mVpp at every corner.
