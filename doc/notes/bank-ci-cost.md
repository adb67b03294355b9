# CI over its budget with the bank

## Failure

With signoff/bank.toml in `make check`, `.ci/run` on a clean clone took 26 min 16 s and 134 min 7 s of user time, in the next run, on the same cells, 32 min 4 s and 165 min 37 s, and in a fifth 32 min 41 s and 171 min 47 s, against 30 minutes and two hours. The bank's runs summed to about 95 min in the second of these: the lower channels' THD runs at every corner and VCM 31 min, the 30-sample offset runs 21 min, the trim search 14 min and the AC runs of the whole bank 10 min.

## Cause

Every run of a lower channel simulates OTAs with 2 and 4 times ch0's series segments, and in the bank all three channels at once, so each operating point is larger. ngspice's Newton iteration misses the operating point of these decks from its own first guess and falls back to dynamic gmin stepping, which takes most of an offset run. The machine also ran slower through the day: ch0's THD runs, whose circuit did not change, summed to 1102, 1298 and 1390 s in three runs.

## Attempts

1. The THD benches of every channel were cut from 21 periods at 324 points a period to 11 at 162, reading 3 periods. The figures stay within 1 % of the former schedule (benches/channel_thd.sp). Kept.
2. `gminsteps=0`, straight to source stepping, found the same operating point 3.7 times faster in bank_offset, but source stepping failed on ch2's THD deck at fast, 0 C, and after 630 s. Dropped.
3. `.nodeset` first guesses at each OTA's inner nodes converged at once in a single deck, but the offset bench still took gmin stepping and one THD run of ch2 failed at its resume. Dropped.
4. Coarser THD steps (81 points a period) took longer, not shorter. Dropped.

## Open

The budget is not met. The next step is an operating point that converges without gmin stepping in every bank deck, or fewer, larger runs of the bank's rows.
