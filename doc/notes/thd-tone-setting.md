# Tone setting in channel_thd

## Failure

The first channel_thd runs either stopped with "indexing a scalar" or drove the channel with a tone far from the intended one. At 70 C the transient then ended with a timestep too small. When the tone was set from the small-signal gain alone, the output reached only 386 mVpp at tt, 70 C, outside the 400 mVpp ±2 % of the thd_output_level row.

## Cause

A one-point AC sweep gives a scalar, which cannot be indexed. A vector made in the AC plot is also not visible once the transient plot is current, so the second alter took no valid amplitude. The small-signal gain also overstates the large-signal gain, because the loop OTAs compress at 200 mV and move f0.

## Fix

The gain is measured by `meas ac` on a three-point sweep, and the amplitude is carried between analyses in a shell variable (`set tone`). A first transient of 15 periods measures the output swing and scales the tone once more before a run of 25 periods, whose last 10 are analysed. The output level now lies within 398.9 to 400.5 mVpp over the corners in `signoff run signoff/ciegm.toml`, with the extracted OTAs and bias.
