# Mirror halves apart and a diode at the n-well edge

## Failure

The first drawing of ota and ota_f0 filled the NMOS mirror rows with the units of mda, mdb, mnc and mno in turn, and the PMOS mirror rows with mpd and then mpo. The two halves of every mirror then lay in different rows, up to 45.9 um apart, and the top NMOS row, which held the first six segments of diode a (mda), lay 1.63 um from the n-well edge with no dummy row between. The review of the built channel (design review, section 15) found that a 10 mV threshold shift on those six segments alone moves the offset of ota by 14.6 mV (schematic, tt). The cell still passed DRC, LVS and its offset row.

## Cause

The placement matched only the input and diffusor column. A process gradient across the mirror block therefore appeared as offset, and the well proximity effect, which shifts the threshold of devices near a well edge, fell on one diode alone. The kit's models carry no well-proximity term, so the 30-sample mismatch run of the extracted cell cannot show either effect, and only the geometry can be checked.

## Fix

layout/core.py now draws each mirror block as a common-centroid array. In the NMOS block, three units wide, mda, mdb, mnc and mno share one centroid, so each diode matches its output and the two diodes, which load the input pair, match each other. A dummy row lies between this array and the n-well and another along its far edge. In the PMOS block, five units wide, mpd and mpo share one centroid, with a dummy row on the side of the n-well edge. Empty slots hold dummies. The slots are chosen by a seeded search from the unit counts of circuits/core_gen.py, so ota (7 output units), ota_f0 (5) and the planted output-stack fault (6 and 4) are placed from the same description. Which unit of a stack takes which of its slots, and which way round it is drawn, leaves the centroids unchanged and is chosen for the fewest track lanes.

The script now prints, for every matched pair, the distance between the centroids of its halves and the least distance of any of its units to the n-well edge. A centroid is the gate-area weighted mean of the units' gate centres, and the distance to the n-well is taken from the unit's diffusion. The table below compares the previous placement of ota with the present one, both measured on the drawn layout by the table of layout/core.py.

| Pair | Centroids apart, before | Centroids apart, after | To n-well, before | To n-well, after |
|------|-------------------------|------------------------|-------------------|------------------|
| mda/mno | 45.86 um | 0.00 um | 1.63 um | 6.66 um |
| mdb/mnc | 15.27 um | 0.00 um | 13.69 um | 11.69 um |
| mda/mdb | 16.10 um | 0.00 um | 1.63 um | 6.66 um |
| mpd/mpo | 18.53 um | 0.00 um | 5.95 um | 10.48 um |

In ota_f0 the previous placement put mda and mno 44.24 um apart and mpd and mpo 21.45 um apart. Both pairs now share their centroids, and every NMOS mirror unit lies at least 6.66 um from the n-well.

Tracks that do not overlap now share a lane, nets take a column on the side nearer their pins, and strip ends on the supply or the ground drop in li1 to the tap bar under their row, so the cells did not grow. The runs below are `signoff run` of each cell's configuration, each ending SIGNOFF PASS. The abutment fault planted in ota is still caught by LVS.

| Cell | Area, before | Area, after | Row | Worst, after |
|------|--------------|-------------|-----|--------------|
| ota | 24 486 um² | 24 396 um² | offset, 3 sigma of 30 samples | 11.06 mV |
| ota_f0 | 24 486 um² | 23 899 um² | phase margin | 89.2 deg (fast, 70 C) |
| bias | 5 570 um² | 5 103 um² | centre frequency | 614.7 Hz |

The offset of ota read 9.34 mV before. The schematic gives 10.94 mV in the same bench (`signoff sim signoff/ota.toml ota_offset --corner tt --schematic`), so the change lies within the spread of a 3-sigma estimate from 30 samples, whose standard error is about 13 %.
