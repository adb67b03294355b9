# Analog ground at the edge of its window

## Failure

Every bench ran with VCM at 0.45 V. Stepping VCM (`make vcm`, extracted cells, slow and fast at 0 and 70 C) showed that this was the lower edge of the window. At fast, 70 C the THD row read 1.11 % at 0.45 V, 2.06 % at 0.43 V and 4.28 % at 0.40 V, against 0.23 % at 0.50 V. The 3-sigma offsets of the OTAs move the DC levels of BP and LP by about 9 and 15 mV, so the row held only near zero offset with an exact analog ground.

## Cause

At 400 mVpp the troughs of BP and LP lie 0.2 V below VCM. Once they fall under about 0.25 V the NMOS output stacks of the OTAs leave saturation and the output current departs from its Gm(vid) value. At the other end the tails of the input stage run out of headroom at 1.7 V. There the Gm linear range at slow, 0 C falls from 629.7 mVpp at 0.50 V to 583.1 mVpp at 0.55 V, 503.9 mVpp at 0.60 V and 396.6 mVpp at 0.65 V, below the 400 mVpp row. THD stays under 0.9 % up to 0.65 V.

## Fix

The nominal VCM of every deck is now 0.50 V. The locked rows hold from about 0.435 to 0.645 V, whose centre is 0.54 V. The stretch row of 600 mVpp, already met, ends near 0.53 V, so 0.54 V would lose it. At 0.50 V the THD edge lies about 65 mV below and the stretch edge 30 mV above, and both own rows of THD at 0.45 and 0.55 V fall inside the window. Output stacks of lower inversion would lower the THD edge, since VDSAT falls by about 75 mV from IC 9 to IC 2.3. That costs four times the mirror area and a new layout, so it was not taken.

The own rows thd_vcm_margin (0.45 and 0.55 V, every corner and temperature) and thd_mismatch (10 mismatch samples at fast, 0 C, where THD is worst at 0.50 V) now hold this margin in `signoff run signoff/ciegm.toml`.

## On the resized mirrors

With the NMOS mirrors at IC 2.3 for the trim's headroom (doc/notes/tuning-headroom.md), `make vcm` on the extracted cells gives THD of 0.49 % at VCM 0.40 V (fast, 0 C), so the output stacks no longer set the lower edge of the window near 0.435 V. The upper edge is unchanged in kind: the Gm linear range falls to 389.9 mVpp at 0.65 V and the stretch row to 597.9 mVpp at 0.55 V (slow, 0 C). The nominal 0.50 V was kept, at least 100 mV above the THD edge and about 50 mV below the stretch edge.

## With the input wells on their sources

Once the input devices and diffusors sat in n-wells on their own sources, `make vcm` (doc/vcm_range.md) found every binding row held from VCM 0.40 to 0.65 V on the extracted cells, where the Gm linear range had failed at 0.65 V (389.9 mVpp) before. Without body effect the input devices need less VSG, which gives the tails more room at the top of the window and takes room from the input pair's drains at the bottom. The stretch row of 600 mVpp now misses at 0.45 V (554.8 mVpp at fast, 70 C) and holds at 0.55 V, the other way round from before. It gates nothing, and the nominal 0.50 V was kept, since it is the preceding stage's analog ground and every binding row has at least 100 mV on either side of it.
