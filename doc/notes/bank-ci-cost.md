# CI over its budget with the bank

## Failure

With signoff/bank.toml in `make check`, `.ci/run` on a clean clone took 26 min 16 s and 134 min 7 s of user time, in the next run, on the same cells, 32 min 4 s and 165 min 37 s, and in a fifth 32 min 41 s and 171 min 47 s, against 30 minutes and two hours. The bank's runs summed to about 95 min in the second of these: the lower channels' THD runs at every corner and VCM 31 min, the 30-sample offset runs 21 min, the trim search 14 min and the AC runs of the whole bank 10 min.

## Cause

Every run of a lower channel simulates OTAs with 2 and 4 times ch0's series segments, and in the bank all three channels at once, so each operating point is larger. ngspice's Newton iteration misses the operating point of these decks from its own first guess of 0 V and falls back to dynamic gmin stepping, which took about 5000 iterations (14 s of a 71 s THD run of ch2, 20 s of a 23 s offset sample of ch2). The machine also ran slower through the day: ch0's THD runs, whose circuit did not change, summed to 1102, 1298 and 1390 s in three runs.

## Attempts

1. The THD benches of every channel were cut from 21 periods at 324 points a period (swing over periods 7 and 8, ten periods read) to 11 at 162, with the swing over periods 4 and 5 and a resume for the 3 periods read. On the 34 records of the former schedule in a CI run, the swing over periods 4 and 5 lay within 0.13 % of that over 7 and 8, and THD over five periods within 0.05 % of that over ten. Run whole at fast and slow, the new schedule gave 0.6039 against 0.5981 % at fast, 0 C and 1.7369 against 1.7376 % at the top code at slow, 70 C and VCM 0.55 V, and every other figure within 1 %, at about half the CPU time. Kept, and changed again in attempt 6.
2. `gminsteps=0`, straight to source stepping, found the same operating point 3.7 times faster in bank_offset, but source stepping failed on ch2's THD deck at fast, 0 C, and after 630 s. Dropped.
3. `.nodeset` first guesses at each OTA's inner nodes converged at once in a single deck, but the offset bench still took gmin stepping and one THD run of ch2 failed at its resume. Dropped.
4. Coarser THD steps (81 points a period) took longer, not shorter. Dropped.
5. First guesses for the decks that solve an operating point (benches/guess.sp and the files beside it). Newton needs guesses at each OTA's sources, diodes, PMOS diode and output and at the bias bank's switch nodes together: in ch2's offset deck, the bias bank's nodes alone, the OTAs' nodes alone, or the bias bank with only the OTAs' sources, diodes or outputs left it in gmin stepping, and the stack nodes inside the series devices need no guess. The guesses at the sources and the PMOS diode must land close. With every other node at its solution, 1.32 to 1.40 V held Newton for a source at 1.352 V, and 0.45 to 0.55 V for a PMOS diode at 0.39 V, and a fixed 1.3 V at the sources and 0.6 V at the PMOS diode failed on ch0 at slow, 0 C (1.388 and 0.322 V there). The guesses therefore follow the supply, which stands in for the process at the specification's corners, and the PMOS diode's guess rises by 0.12 and 0.2 V in ch1 and ch2, whose diodes carry less current. On the operating points of the THD decks of all three channels at all six corners and temperatures (the decks of the CI run before, run by hand in ngspice with the guesses added, ch0 extracted and the lower channels as schematics), Newton then converges in 19 to 53 iterations. On ch2 at three corners the operating point agreed with gmin stepping's within 0.53 mV at every node, the largest at the buffer's output, within ngspice's relative tolerance of 1e-3. A guess that misses only brings gmin stepping back. Kept.
6. With the guesses, the resume of the THD run after the tone's alter failed with 'Timestep too small' on ch2 at tt, 0 C. The same deck ran through when it resumed without the alter, or with an alter to the same amplitude, and without the guesses; the cause inside ngspice was not found. The measured pass is now a second run from the operating point, which costs under a second, with 4 periods to settle instead of 3 after the correction, and the correction takes the fundamental over the fourth period in place of the peak-to-peak swing over the fourth and fifth, so that it aims at the level that the row reads. In `signoff sim` of channel_thd at slow, bank_thd_ch1 at fast and bank_thd_ch2 at slow (24 runs, ch0 extracted, the lower channels as schematics), THD stays within 1.2 % of the former schedule on 20 of the 21 runs that the CI run before recorded, and moves by 2.9 % on the one with the lowest THD (0.1124 against 0.1157 % on ch0 at slow, 70 C and VCM 0.45 V), about the 2 % scatter with the step that channel_thd records. The output level lies within 0.2 % of 400 mVpp. Kept.

## Result

With attempts 5 and 6, `.ci/run` on a clean clone took 16 min 17 s and 71 min 29 s of user time, every configuration ending as before (signoff/ciegm.toml SIGNOFF OPEN with the supply rejection alone pending, signoff/bank.toml and the six drawn-cell configurations SIGNOFF PASS). A later fresh clone, with only the THD decks' level variable renamed and without ../shared, so with the lock not compared, took 14 min 20 s and 60 min 37 s with every row's figure unchanged. The bank's runs summed to about 31 min in the first: THD 18 min, the trim search 4 min, the AC runs of the bank 3 min and the offset samples 3 min. The worst figure of every row is that of the run before to the digits that the README gives, except the output levels of the THD runs, now within 399.32 to 400.43 mVpp on all three channels where the worst of ch0, ch1 and ch2 were 399.21, 401.66 and 401.61 mVpp, and ch2's centre and band edges at tt, 0.01 to 0.05 Hz apart. The model's dc and swing decks, which start an OTA from a large input, still took gmin stepping for their operating point at slow, because the guesses are those of a balanced input.

## After the supply work

With the input wells on the sources, the mirror cascodes and the bank's supply bench, a clean-clone CI run of commit a1068d6 took 21 min 34 s and 101 min 56 s of user time on 8 cores, rc 0. Summed over the durations of their runs, the largest shares were channel_thd (34 runs, 23 min), bank_thd_ch2 and bank_thd_ch1 (14 and 11 min), the model bench (9 min), channel_tran (5 min), bank_trim (5 min) and bank_psrr (5 min). The first guesses of benches/guess.sp were refitted for the sources of the wells and the cascodes: `signoff sim signoff/bank.toml bank_ac --corner slow --at temp=70 --schematic` took 18 s with them against about 40 s with the former guesses. The run stays inside the budget of 30 minutes and two hours of CPU time with 18 minutes of CPU to spare. A second clean clone, of commit 328b11f, took 21 min 15 s and 99 min 30 s with every row identical.
