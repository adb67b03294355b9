# Trim strips narrower than the tail unit

## Failure

The first trim drew the bias diode's units as strips of half the tail unit's width (W 0.84 um), so that one strip carried half a tail unit's W/L. At the nominal code the tails took 19.25 nA against the 25.7 nA that the ratio 9/35 of 100 nA gives, and the centre frequency fell with them.

## Cause

The kit's models do not scale the current of a narrow strip with W. At W 0.84 um a strip carried about a third more current per W/L than the tail unit at W 1.68 um, so the diode took more than its share of IREF and the mirror ratio to the tails fell by a quarter.

## Fix

Every strip of the bias diode now has the tail unit's width and its 18.15 um segment, with 9 segments in place of the tail's 8, so that a strip is 8 LSB against a tail unit of 9 LSB. Bits below a strip's weight are stacks of strips in series, which keep the width too. The tails take 25.69 nA at the nominal code on the schematic at tt, against 25.71 nA from the ratio.
