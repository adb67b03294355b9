# Noise band of channel_noise

## Failure

The output_noise row integrates from 100 to 1250 Hz, but channel_noise swept `dec 50 100 1250`, whose last point is 1202 Hz. The bench therefore integrated 100 to 1202 Hz, and the model, which integrates to 1250 Hz, covered a slightly wider band than the figure it was compared with.

## Cause

A decade sweep takes only the points of its grid that lie at or below the stop frequency, and 1250 Hz is not on a grid of 50 points a decade from 100 Hz.

## Fix

The bench sweeps linearly, `lin 1151 100 1250`, which ends exactly at 1250 Hz. In `signoff run signoff/ciegm.toml` with the extracted cells the worst noise moved from 101.3 to 103.0 uVrms at fast, 70 C, a run that also carries the wider tail units, and the model's noise now agrees with it within 0.01 uVrms at slow and fast.
