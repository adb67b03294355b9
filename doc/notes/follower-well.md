# Follower well across the whole buffer

## Failure

The first drawing of the buffer passed DRC, LVS and its row, but its extraction put 211 fF between OUT and VSS, against the 10 fF that the schematic had estimated for the whole output node.

## Cause

layout/core.py drew the n-well island of the follower, with its tap ring, across the full width of the cell, which the 148 um tail unit above it sets. The follower is one strip of 1.64 um, so almost all of the island, tied to OUT, was well to substrate junction with nothing in it.

## Fix

An island's ring now keeps to the extent of its own rows. The well is about 5 um wide, and OUT carries 17.8 fF in the extracted buffer (16.2 fF of it to VSS), and 17.0 fF once the island's ring took its lowest tap bar as its bottom side. The buffer and the macro pass DRC and LVS as before.
