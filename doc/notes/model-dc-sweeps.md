# DC sweeps of the model bench

## Failure

The first model bench took 29.5 min at tt under `signoff sim`, against under 4 min for the same decks run by hand. Its transfer deck alone ran 18 min and its output-swing deck 10 min.

## Cause

signoff runs ngspice with an init file that sets `ngbehavior=hsa`. In that mode every point of a DC sweep of the extracted cells fails its direct Newton solution and restarts from gmin stepping (source stepping with `gminsteps=0`), which costs about 4 s a point. Without the setting, only the first point does. The same decks, header and cells gave 3 restarts by hand and 161 under signoff.

## Fix

Both sweeps are slow transient ramps. The transfer deck ramps the input across ±0.8 V in 1 s, and the swing deck holds nine input levels for 1 s each while the output ramps across its range. Charging currents at these rates stay below 1e-4 of the output current. The transfer curves then agree with the 10 mV DC sweep within 12 pA of 68 nA. At tt the model's f0 moves by 0.01 Hz and its THD at 400 mVpp from 0.480 to 0.472 %, and the two decks take 12 s and 18 s.
