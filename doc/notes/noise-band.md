# Noise band of channel_noise

## Failure

The output_noise row integrates from 100 to 1250 Hz, but channel_noise swept `dec 50 100 1250`, whose last point is 1202 Hz. The bench therefore integrated 100 to 1202 Hz, and the model, which integrates to 1250 Hz, covered a slightly wider band than the figure it was compared with.

## Cause

A decade sweep takes only the points of its grid that lie at or below the stop frequency, and 1250 Hz is not on a grid of 50 points a decade from 100 Hz.

## Fix

The bench sweeps linearly, `lin 1151 100 1250`, which ends exactly at 1250 Hz. In `signoff run signoff/ciegm.toml` with the extracted cells the worst noise moved from 101.3 to 103.0 uVrms at fast, 70 C, a run that also carries the wider tail units, and the model's noise now agrees with it within 0.01 uVrms at slow and fast.

# NaN from ngspice's integrated noise

## Failure

On the extracted cells with the trim, `signoff run signoff/ciegm.toml` (the first CI run with the trim) found no value for output_noise at slow, 70 C: onoise_total was NaN, while the spectrum that the bench writes was finite at every point.

## Cause

The device summary of the same deck (`noise ... 1`) put the NaN in the integral of one source alone, the drain-resistance noise of segment X241 of a trim strip in the extracted bias bank. ngspice integrates each source between neighbouring points as a power law fitted to the two densities, which fails when the ratio of the densities is not usable, and the total takes the NaN.

## Fix

channel_noise integrates its own written spectrum, 1 Hz apart, by the trapezoidal rule in the deck (`integ`). At the five corners and temperatures where onoise_total had a value in the same run, the two agree to 0.001 uVrms; at slow, 70 C the bench now gives 102.746 uVrms.
