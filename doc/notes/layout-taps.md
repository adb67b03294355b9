# Tap distance in the drawn OTAs

## Failure

The first drawing of ota and ota_f0 had taps only in the n-tap and p-tap guard rings. It matched its schematic in netgen and passed the kit's KLayout deck, but Magic's full rules reported LU.2 and LU.3 in the rows far from the rings. An earlier trial of the series-stack primitive also failed Magic's contact rules until the mcon pitch of the rails was corrected.

## Cause

The latch-up rules ask for every diffusion to lie within 15 um of a tap of its own well or substrate. The OTA rows are about 140 um long and stacked ten high, so the middle of the array sat farther than that from either ring.

## Fix

layout/core.py draws a tap bar under every row, n-tap in the n-well and p-tap outside it, tied to the ring at both ends, and the rail contacts are placed at a 0.38 um pitch. Both decks then report no error in ota, ota_f0 and bias (`signoff run` of each cell's configuration).
