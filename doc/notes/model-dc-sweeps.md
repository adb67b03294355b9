# DC sweeps of the model bench

## Failure

The first model bench took 29.5 min at tt under `signoff sim`, against under 4 min for the same decks run by hand. Its transfer deck alone ran 18 min and its output-swing deck 10 min.

## Cause

signoff runs ngspice with an init file that sets `ngbehavior=hsa`. In that mode every point of a DC sweep of the extracted cells fails its direct Newton solution and restarts from gmin stepping (source stepping with `gminsteps=0`), which costs about 4 s a point. Without the setting, only the first point does. The same decks, header and cells gave 3 restarts by hand and 161 under signoff.

## Fix

Both sweeps are slow transient ramps. The transfer deck ramps the input across ±0.8 V in 1 s, and the swing deck holds nine input levels for 1 s each while the output ramps across its range. Charging currents at these rates stay below 1e-4 of the output current. The transfer curves then agree with the 10 mV DC sweep within 12 pA of 68 nA. At tt the model's f0 moves by 0.01 Hz and its THD at 400 mVpp from 0.480 to 0.472 %, and the two decks take 12 s and 18 s.

## The OTA's own sweep

ota_dc, the bench of the linear-range rows, kept its DC sweep, and under signoff every one of its 261 points fell back to gmin stepping at any Newton limit (50, 200 or 1000 iterations a point): 27 min at ss, 1.7 V, 0 C in the crossing run on the resized mirrors, 16 to 23 min at the other corners. By hand without the HSPICE-compatible setting the same deck converges from point to point. With VBP held by a source, giving the diffusors (lvt, W 0.75, L 20) the standard-VT model took the failures from 21 to 1 of 21 points and giving it to the input pair did not, so the failures follow the lvt diffusors; the pair, diffusors and tails alone failed at 4 of 21 points and one diffusor alone at none, so the cause inside the model was not found.

The sweep is now a ramp of 1 V/s from −0.65 to +0.65 V, written at the 5 mV points of the old sweep, and takes 7 s under `signoff sim` at slow, 0 C. On the extracted ota there it gives gm0 85.70 nS, a range of 668.4 mVpp and edges of 474.2 and 334.2 mV, against 85.70 nS, 668.2 mVpp, 474.0 and 334.1 mV from the DC sweep of the same deck and cells by hand with signoff's init file, whose output current it meets within 7.2 pA of 50.4 nA at every point; at 0.1 V/s the range is 668.4 mVpp again and at 10 V/s 668.0 mVpp, so at 1 V/s the ramp is quasi-static.
