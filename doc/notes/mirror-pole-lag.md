# Mirror-pole lag raised Q and the centre gain

## Failure

With plain C1 and C2 and the first-cut mirrors (249 um2 NMOS legs), `signoff sim` of channel_ac at tt on the schematic gave Q = 1.72 and a centre gain of +1.57 dB at 0 C and +1.52 dB at 70 C, against Q = 1.40 and the ±1 dB peak_gain row. The lower band edge sat at 490 Hz, above its 458.9 Hz limit.

## Cause

The tails and mirrors are long devices at IC 8 to 10, sized for the offset budget, and the gate capacitance of each mirror puts its pole near 12 to 20 kHz. Each loop OTA then lags by a few hundredths of a radian at 618 Hz. In a two-integrator loop the lag of both integrators adds to negative damping, which cuts 1/Q from 0.71 to 0.58 and lifts the centre gain.

## Fix

A res_high_po resistor is placed in series with each integrating capacitor. Its zero gives a phase advance of ωRC at f0 that cancels the lag. With the mirrors of the sizing script (poles near 20 kHz), 0.42 MOhm (4 × 105 kOhm) against 27.5 pF restores Q = 1.40 and a centre gain of −0.29 dB at tt (signoff sim of channel_ac). The lag and the advance both follow Gm/C to first order, so the cancellation holds over the corners: the centre gain stays within −0.47 to +0.05 dB in `signoff run`.

With the input stage rewired (doc/notes/linear-range.md), 0.42 MOhm over-compensated and gave Q = 1.36 at tt. Three segments (0.34 MOhm) against the 28 pF of the present capacitor restore Q = 1.40 and a centre gain of −0.33 dB at tt on the schematic (`signoff sim signoff/ciegm.toml channel_ac --corner tt --schematic`).

The NMOS mirrors were later moved to IC 2.3 on 2.5 times their gate area for headroom at 1.7 V (doc/notes/tuning-headroom.md), which lowers their pole to about 14 kHz. The resistor grew to nine segments of 47 um (0.43 MOhm, ωRC = 0.047 rad at 618 Hz). The advance grows with f0 while the lag does not, so Q now follows the trim code, and the length was set to centre Q between its two ends on the extracted cells: 1.327 at the top code at slow, 70 C and 1.494 at the bottom code at fast, 0 C, against 1.31 to 1.51, with 1.419 at tt and the nominal code (`signoff sim signoff/ciegm.toml channel_ac` at those points, and channel_ac_shielded at tt).
