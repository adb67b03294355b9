=====================================
ciegm design review, findings
=====================================

1 Summary
=========

The plan of the channel was reviewed against the specification and the locked rows before the first circuit was drawn, and the cases below were worked from the plan and the kit's model files. A second reading of the plan added two more cases, which were then checked by simulation of one block at one corner. The table gives each failing case, its severity, the fix taken and the test or run that covers it. A case marked open is in signoff/pending. The figures in the last column of section 2 come from the first cut's `signoff run signoff/ciegm.toml` on the schematic, except the offset budget, which the sizing model prints (`make sizing`), and the case without series resistors, which is a `signoff sim` run of channel_ac at tt on the schematic. The first cut was then reviewed in its turn, and section 4 gives those findings with the figures of the present design.

2 Findings
==========

The findings are listed with the serious ones first.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Offset budget assumed strong-inversion mirrors. A 150 um² pfet_01v8 tail at 36 nA runs at IC 0.03, gives 6 mV at the input, and with 2.8 mV of systematic offset the total reaches 3 sigma of about 32 mV against ±15 mV. The older micro-binned lvt constant (13.9 mV·um) was also used in place of the continuous models' 10.9 mV·um.
     - high
     - Tails and mirrors at IC 9, long series stacks, areas from the continuous models' constants. The sizing model prints the budget (8.9 mV at 3 sigma).
     - ota_offset row, 30 samples at tt: 6.95 mV. Sizing script budget in tests/test_sizing.py.
   * - LP swung 566 mVpp with four equal OTAs and C1 = 2·C2, so the input of the feedback OTA left its window at fast, 70 C.
     - high
     - C1 = C2 and loop OTAs with 7:5 output mirrors, so LP swings as much as BP. nfet_01v8_lvt mirrors.
     - thd row at every corner and temperature (1.17 % worst), thd_output_level row.
   * - Diffusor ratio chosen at one inversion level, so a small change of curvature lifts the Gm peak above +10 % and ends the range early.
     - high
     - The sizing script evaluates the range over the IC span of the corners and holds the peak to +5 %. The EKV solution shows that this core never peaks and that its range does not depend on r (doc/notes/linear-range.md).
     - tests/test_sizing.py, gm_linear_range row at every corner (215.9 mVpp in the first cut, see section 4 for the rewired stage).
   * - Tail current not a whole-unit ratio of IREF, which put f0 at 563 to 590 Hz, and a typical f0 above 641 Hz would fail the corner row at fast, 0 C.
     - medium
     - I0 = IREF/4 exactly (four tail units in the bias diode). C set after Gm was simulated, with the node capacitances counted, for f0 near 612 Hz.
     - f0_typical (612.3 Hz) and f0_corners (742.9 Hz at fast, 0 C).
   * - channel_ac did not print the band edges, so the band-edge rows could not run.
     - medium
     - The bench writes the AC sweep and ciegm/measure.py reports both −3 dB crossings relative to the peak.
     - band_low_edge and band_high_edge rows, tests/test_measure.py on an analytic band-pass in both orders of the frequency vector.
   * - Mirror poles sized for offset sit near 10 to 20 kHz, not 30 to 80 kHz. The lag of the loop OTAs raises Q and the centre gain beyond their limits.
     - high
     - A 0.42 MOhm res_high_po resistor in series with C1 and with C2 cancels the lag (doc/notes/mirror-pole-lag.md).
     - Case held: without the resistors channel_ac gave Q = 1.72 and +1.57 dB. With them, peak_gain (−0.47 to +0.05 dB) and the band-edge rows.
   * - The linear range could be read as total width, so a lopsided Gm curve would pass the 400 mVpp row.
     - medium
     - The range is twice the smaller distance from zero input to the first 10 % excursion on either side.
     - tests/test_measure.py with a lopsided curve in both orientations.
   * - Noise budget took NEF = 8 and no flicker noise.
     - low
     - Budget corrected to NEF of about 17 with flicker noise of the NMOS mirrors.
     - output_noise row (103.4 uVrms worst).
   * - The cap-low corner raises f0 by 13.7 %, not 11.5 %.
     - low
     - Corner budget taken as +25 % and −22 %.
     - f0_corners row.

3 Cases that held
=================

The biquad's signs give a stable band-pass with positive centre gain, and the biquad recovers from power-up without a start-up circuit because one input of every OTA sits at VCM (channel_tran row, power-up from 0 V). The OTA phase margin is above 85 degrees (ota_loop row, 86.8 degrees worst).

4 Review of the first cut
=========================

The landed first cut was then read against the specification and the plan, and the netlists were rewired and simulated to settle the first case. Its findings are listed below with the serious ones first. The figures come from `signoff run` of each configuration, with the drawn ota, ota_f0 and bias extracted, except where the table names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The diffusors were wired in series through a node between the sources, each gated by its own side's input. For that wiring the EKV solution is an identity, Iout = S2/(S1 + S2) times a plain pair of M1, so the range stayed at M1's own, 215.9 mVpp at slow, 0 C, against 400 mVpp.
     - high
     - Krummenacher's pair, each diffusor across the two sources, with S1/S2 = 6 chosen by the sizing script, and later tails of twice the width for headroom at 1.7 V (doc/notes/linear-range.md).
     - gm_linear_range at every corner and temperature: 652.0 to 835.1 mVpp, worst at slow, 0 C. tests/test_sizing.py checks K = 1 + r/4 in weak and strong inversion and the weak-inversion transfer.
   * - The ota_dc sweep of ±0.5 V was shorter than the range of the rewired stage, which exceeds 800 mVpp at some corners, so the linearity post refused the run.
     - medium
     - The sweep runs to ±0.65 V, and the bench prints both band edges (linear_edge_neg_mv, linear_edge_pos_mv) beside the range.
     - The gm_linear_range row at every point. tests/test_measure.py rejects a sweep that ends inside the band and keeps each edge on its own side.
   * - signoff writes only the listed cells into a run, so the configurations of the drawn cells, which list one cell each, would stop on an unknown subcircuit in ota_offset, ota_f0_loop and channel_ac.
     - high
     - Every bench includes each project cell that it uses, and signoff drops the copy of a listed cell.
     - `signoff run` of ota.toml, ota_f0.toml and bias.toml in CI.
   * - Once the channel simulates the extracted cells, a circuit fault that rebuilds only the netlist leaves the GDS clean, and the fault would go uncaught.
     - high
     - The layout script reads the same description as the netlist script, and the build of short_output_stack runs both.
     - The faults check of ciegm.toml: short_output_stack is caught by ota_offset at −55.6 mV with the extracted ota. The layout fault abut_foreign_units is caught by LVS in ota.toml.
   * - The loop and offset benches loaded the OTA with an ideal 27 pF capacitor.
     - medium
     - The integrating capacitor and its series resistor are one cell (intcap) of the kit's MIM units and res_high_po, used by the biquad and by every OTA bench.
     - ota_phase_margin and ota_f0_phase_margin at every corner and temperature.
   * - The mirror-pole lag of the loop OTAs raises Q and the centre gain (doc/notes/mirror-pole-lag.md).
     - high
     - Fixed in the first cut by the series resistors, now three segments (0.34 MOhm) for the rewired OTA.
     - peak_gain at every corner and temperature, and both band edges at tt.
   * - A poly resistor that loses its noise in ngspice would make the noise row read low.
     - medium
     - The res_high_po stack of intcap was checked alone in .noise (doc/notes/resistor-noise.md).
     - tests/test_resistor_noise.py.
   * - Junction areas and perimeters were written with p and u suffixes, which the kit's scale of 1u shrank by a further 1e-12 and 1e-6, so every schematic ran with no junction capacitance (doc/notes/junction-units.md).
     - medium
     - The netlists give ad and as in um² and pd and ps in um, as the extraction does.
     - tests/test_netlists.py, and the centre frequency at tt within 0.6 % between the schematic and the extracted cells.
   * - With the extracted cells, the power-up transient from an operating point at 0 V supply stepped at nanoseconds and timed out after 30 minutes (doc/notes/power-up-transient.md).
     - medium
     - channel_tran starts from 0 V on every node, with the reference current and the analog ground rising with the supply.
     - centre_gain_transient and supply_current at tt: −0.19 dB and 0.445 uA.

5 Review of the built channel
=============================

The built channel, with every configuration signed off, was read again as at a design review: netlists, layout script and drawn cells, benches, model and datasheet. Each case was found by reading and confirmed by one short run at one corner where a figure is given. The table lists the cases with the serious ones first, each with the run or test that now covers it. Unless the last column names another run, its figures come from `signoff run signoff/ciegm.toml` with the extracted ota, ota_f0 and bias and the schematic of the buffer.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The analog ground sat at the lower edge of its window. At fast, 70 C THD read 1.11 % at VCM 0.45 V, 2.06 % at 0.43 V and 4.28 % at 0.40 V, because the troughs of BP and LP reached the compliance of the NMOS output stacks near 0.25 V, and the OTA offsets move those DC levels by 9 to 15 mV. Five decks hard-coded 0.45 V.
     - high
     - Nominal VCM moved to 0.50 V, between the THD edge near 0.435 V and the edge of the 600 mVpp stretch row near 0.53 V (doc/notes/vcm-window.md). Every deck takes VCM as {vcm}.
     - Own rows thd_vcm_margin (VCM 0.45 and 0.55 V, every corner and temperature) and thd_mismatch (10 samples at fast, 0 C). `make vcm` runs every bench at 0.45 and 0.55 V (doc/vcm_range.md).
   * - The halves of every OTA mirror were drawn apart (diode a and its output 45.9 um, the PMOS pair 18.5 um), and six segments of diode a lay 1.63 um from the n-well edge with no dummy. A 10 mV threshold shift on those segments moves the offset of ota by 14.6 mV, which no mismatch run can show because the models have no well-proximity term.
     - high
     - Each mirror block drawn as a common-centroid array with dummy rows toward the n-well and at the far edge (doc/notes/mirror-placement.md).
     - The centroid table that layout/core.py prints (README, section 4): every mirror pair 0.00 um apart, every NMOS mirror unit at least 6.66 um from the n-well. tests/test_layout.py. DRC and LVS in signoff/ota.toml, ota_f0.toml and bias.toml.
   * - Nine one-line mutations of the model passed all its tests, among them the feedback OTA's noise gain doubled, its output tied to LP in the transient, the offset's sign flipped and R2's noise dropped. Every test OTA had zero output conductance, no swing table and zero offset.
     - high
     - New known-answer tests in tests/test_model.py, with every test OTA given its own Gm, lag, output conductance, pin capacitances and offset: the white-noise transfer of each source (each OTA, R1, R2, the buffer) solved by hand from the node equations, the operating point in closed form with offsets, and a transient of linear cells whose fundamental matches the small-signal response.
     - tests/test_model.py in CI. `make mutations` applies each of the nine mutations and three more to a copy of the tree, and every one fails at least one test (doc/notes/model-mutations.md).
   * - ota_f0, whose output stacks are 29 % smaller than those of ota and whose offsets set the DC levels of BP and LP, had no mismatch run.
     - medium
     - Bench ota_f0_offset, the follower of ota_f0 loaded as LP is, 30 samples.
     - Locked row ota_f0_offset at tt: 10.13 mV (mean and 3 sigma), in `signoff run signoff/ciegm.toml` of the CI run.
   * - The model's THD read up to 1.9 times the transistors' (0.348 % against 0.187 % at slow).
     - medium
     - The swing table was not the cause. The mirror poles of each OTA follow the currents of its two input branches, which lag by different amounts, and the input capacitance of the OTAs falls as the gate rises. The model now carries both (doc/notes/model-thd.md).
     - The model bench prints thd_model_pct at every corner. After the fix it lies within 1, 6 and 5 % of the transistors at 400 mVpp at tt, slow and fast (each at its own temperature, doc/notes/model-thd.md), and the datasheet, section 3, gives the comparison.
   * - The model took only the nominal follower offsets, and one 3-sigma offset on xlp raised its THD at fast from 1.16 to 1.64 %.
     - medium
     - The model bench also solves the channel with the loop OTAs at plus and minus 3 sigma of the ota_f0 offset run.
     - The model bench prints the THD of each sign case and the worst, thd_model_offset_pct, at every corner (datasheet, section 3).
   * - The datasheet claimed more than was run: the VCM window for rows run at three benches only, the lower channels' division backwards, a 75 to 125 nA trim said to hold f0, and OUT about 0.29 V above BP. The IREF pin voltage, the load of IN and VCM, the power-up time, the supply rejection and the channel's area were missing.
     - medium
     - The datasheet states only what was run, and the integration figures come from named runs of `make integration` (doc/integration.md).
     - Datasheet, sections 2, 5 and 6, from `make vcm` (doc/vcm_range.md) and `make integration` (doc/integration.md). The trim run found that no IREF brings f0 to 618 Hz at slow, 70 C (doc/notes/tuning-headroom.md), which the datasheet states.
   * - The linear range is measured with the OTA output held at VCM, while in the channel each output swings to about 0.3 V.
     - low
     - The datasheet states the condition of the linear-range row.
     - The THD rows at 400 mVpp out, with VCM at 0.45, 0.50 and 0.55 V and over mismatch, cover the swinging output.
   * - Stale text: the review said the ota_dc sweep runs to ±0.8 V (it sweeps ±0.65 V), the tail comment of the netlist description still gave IC 9 and 122 um², and the buffer's follower had its source and drain written swapped.
     - low
     - Each mended.
     - No test holds the wording or the buffer's terminal order.

6 Review of the plan for tuning
===============================

The plan for the trim and the lower channels was read against the specification and the built channel's figures before the trim was built, and its tuning cases are listed below with the serious ones first. The case of the lower channels' scaling is listed in section 7. Each case names the row or run that now covers it, and the figures come from `signoff run signoff/ciegm.toml` of the CI run that the README gives, on the extracted cells, unless the last column names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The planned range of 0.72 to 1.6 times the tail current fell short of a channel 5 % off its typical centre at either end. At fast, 0 C 618 Hz needed 0.683 times, and at slow, 70 C the measured f0 lay 3.4 to 7.0 % under the I^0.6 law at 1.4 to 1.5 times, and no reference current reached 618 Hz there, because the OTAs ran out of headroom at 1.7 V.
     - high
     - A range of 0.673 to 1.667 times, IREF · 9/(52 − code), and NMOS mirrors at IC 2.3 that leave mnc in saturation at 1.8 times the current (doc/notes/tuning-headroom.md).
     - Own row trim_tuned_error at every corner, 0 and 70 C: −0.56 to +0.89 %, codes 3 to 28 of 0 to 31. Own rows headroom_rise and headroom_gain at slow, 70 C, VCM 0.45 V: 5.45 % and −0.89 dB.
   * - Four bits could not give both the step and a centred nominal code. Equal current steps over the range were 5.6 % in f0 at the bottom, and tt needed 1.03 times the nominal current, code 5 of 15, so a middle code missed 618 Hz by 6 to 9 %.
     - medium
     - Five bits on the diode side, whose steps are one LSB of the diode, and a nominal code (17) set to centre tt with the MIM top plates counted once, not the middle code.
     - The trim bench prints the step to both neighbours of its code: at most 2.99 %, at slow, 70 C from code 28 to 29. The locked row f0_typical at code 17: 593.3 Hz as extracted, and own row f0_typical_shielded 616.6 Hz (−0.23 %). The intcap fault is caught again, at 659.0 Hz against 648.9 Hz.
   * - The plan said that the code leaves Q and the centre gain alone, but the phase advance of intcap's resistor grows with Gm while the mirror lag does not, so Q falls as the code rises, and the band-edge rows ran at tt only.
     - medium
     - The claim is dropped. The mirror area and intcap's resistor (9 segments of 47 um) were chosen together to keep Q inside 1.31 to 1.51 at both ends of the code (doc/notes/tuning-headroom.md).
     - Own rows q_top_code and gain_top_code at slow, 70 C, code 31: 1.327 and −0.83 dB; q_bottom_code and gain_bottom_code at fast, 0 C, code 0: 1.494 and +0.26 dB. The trim table gives Q and gain at every tuned code (1.348 to 1.500, −0.70 to +0.29 dB).
   * - The headroom row was planned at the nominal VCM, while the NMOS output stacks that lose headroom at the top code also set the lower edge of the VCM window, and THD at VCM 0.45 V was already worst at slow, 70 C.
     - medium
     - The headroom rows run at VCM 0.45 V, and THD at VCM 0.45, 0.50 and 0.55 V runs at both code extremes.
     - Own rows headroom_rise and headroom_gain at VCM 0.45 V. Own rows thd_top_code (1.15, 1.49 and 1.74 % at 0.45, 0.50 and 0.55 V, slow, 70 C) and thd_bottom_code (0.29 to 0.30 %, fast, 0 C).
   * - The supply current at the top code was not bounded.
     - low
     - Held by a row, although the review found it sound.
     - Own row supply_current_top_code at tt: 0.763 uA against 1.5 uA.

The supply rejection, which the tuning work measured for the first time as a row, stood in signoff/pending at 24.5 dB against 40 dB until the work of section 8 (doc/notes/supply-rejection.md).

7 Review of the plan for the bank
=================================

The plan's scaling of the lower channels, as the review of the plan for tuning had corrected it, was built as ch1 and ch2 with the project's own rows in signoff/bank.toml. The cases below were found or confirmed while building them, the serious ones first, each with the rows that now cover it. The figures come from `signoff run signoff/bank.toml` of the CI run that the README gives, with ch0's leaves extracted and the lower channels' cells as schematics, unless the last column names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Halving the parallel units and doubling the series segments divides W/L by 4 while the current halves, so every inversion coefficient doubles, Gm falls to about 0.38 of ch0's and the lower channels lose their headroom at slow, 70 C. Halving the width is not possible, because the diffusors and mirrors would fall below the kit's minimum.
     - high
     - The tails, input pair and diffusors take 2 and 4 times ch0's segments at the same width, on the same VBP, so they carry 1/2 and 1/4 of the current at ch0's IC, K and linear range (ciegm/cells.py). The trim code scales all three channels alike.
     - Own rows f0_typical_ch1 and _ch2 (308.20 and 153.56 Hz at tt), f0_corners, band edges and peak_gain of both channels, and trim_error_ch1 and _ch2 at every corner, 0 and 70 C (−0.82 to +1.26 and −2.03 to +1.93 %). The planted fault of ch2's tails at ch1's division is caught by f0_typical_ch2.
   * - Mirrors scaled by segments would put their poles 4 and 16 times lower while f0 falls 2 and 4 times. With ch0's mirrors the lag at f0 falls instead, to 0.74 and 0.53 of ch0's 0.062 rad (model bench at tt: 23.5 and 33.7 us against 15.96 us), close to the plan's 0.76 and 0.58 by EKV.
     - high
     - Each channel's series res_high_po is sized from its own lag on its own bank_ac at tt. Once the NMOS mirrors took twice the segments for the offset (below), the lag rose to 51.5 and 78.3 us, 0.100 and 0.076 rad at f0, and the resistors to 33 and 54 segments of 47 um against ch0's 9.
     - Band edges of both channels at tt (218.0 to 435.7 Hz and 108.5 to 217.3 Hz) and peak_gain of both at every corner, 0 and 70 C (+0.54 and −0.40 dB worst).
   * - The plan kept ch0's capacitors, but the lower channels' input pairs and diffusors put 2 and 4 times the gate capacitance on BP and LP: 4.07 and 7.96 pF at BP against ch0's 2.06 pF. ch1 centred at 293.8 Hz and ch2 at 134.9 Hz, 8 % under its row, and with equal capacitors the pins at BP, twice those at LP, cost ch2 0.57 dB of centre gain.
     - high
     - Each lower channel has a capacitor of its own at each node, with smaller MIM units than ch0's and smaller at BP than at LP, so both nodes carry about ch0's capacitance (doc/notes/bank-pin-capacitance.md).
     - f0_typical of both channels, the ratios that bank_trim prints at every corner (1.993 to 2.006 for ch0 to ch1, 1.987 to 2.025 for ch1 to ch2) and peak_gain of both channels.
   * - The mirrors' share of the offset rises as their IC falls. With ch0's mirrors ota_ch2 gave 17.30 mV and ota_f0_ch2 15.23 mV at 3 sigma, and in the next run ota_f0_ch1 15.15 mV, against ±15 mV.
     - high
     - The NMOS mirrors of both lower channels take twice ch0's segments (IC 2.3 in ch1, 1.15 in ch2) (doc/notes/bank-offset.md).
     - Own offset rows of the four lower OTAs, 30 samples at tt: 8.34, 8.47, 11.59 and −10.93 mV.
   * - The model's dc and swing decks, which sweep each OTA to ±0.8 V, stop converging on the lower channels' OTAs beyond 0.72 V (ch1) and 0.61 V (ch2).
     - low
     - The lower channels take a small-signal model from their own block runs, swept over ±0.5 V (doc/notes/bank-dc-sweep.md).
     - Own rows model_f0_error_ch1 and _ch2 at tt in CI (0.33 and 0.62 %), and `make bank` at every corner (doc/bank.md).

Every row of signoff/bank.toml is met. The lower channels are not drawn yet, and their estimated wire loads are those of ch0's drawn cells.

8 Review of the plan for the bank's supply
==========================================

The plan for the supply path of every channel, the offset margin, the drawn bank and the channel enables was reviewed before any of it was built. The cases below were then closed for the supply path and the offsets, the serious ones first, each with the row or run that covers it. The figures come from the CI run that the README gives (signoff/ciegm.toml with ch0's leaves extracted, signoff/bank.toml with the lower channels as schematics) unless the last column names another run. The drawn bank and the enables are the next steps of the plan, so the cases that bear on them are recorded with the part that will carry them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A filtered n-well for the input pairs does not scale: ch2's well net alone carries about 24 pF, and 38 dB at 154.5 Hz would need a corner near 2 Hz and about 3 GOhm.
     - high
     - No filter. Each side's input device and diffusor sit in an n-well on their own source, so their gate capacitance is bootstrapped and the wells' junctions face VSS. The sizing model derives K = 1 + r/(4n) for the body at the source (doc/notes/linear-range.md).
     - Own rows supply_rejection (45.57 dB worst), supply_rejection_ch1 (45.47 dB) and supply_rejection_ch2 (43.42 dB) at every corner, 0 and 70 C. tests/test_sizing.py holds K and the transfer to their weak- and strong-inversion limits for the drawn ratio, and the predicted Gm to ota_dc within 10 % (84.8 against 83.9 nS).
   * - With a quiet well and both cascodes ch0 reached only 40.8 dB on the schematic, so a residual path of about −41 dB was unnamed and the planned levers left no margin for the extraction.
     - high
     - Both cascodes are self-biased: mkc and mkb on the gate of mnc at 78 times its W/L, and lvt cascodes mqd and mqo on node c. Node c runs over the n-well at VDD in the drawing, 3.3 to 3.7 fF to VSS. The residual is named with its share in doc/notes/supply-rejection.md: the tails through VBP in ch0, node c's capacitance to VSS and the cascoded mirrors' own conductance in ch1 and ch2.
     - `signoff sim signoff/bank.toml bank_psrr --corner slow --at temp=70 --schematic`: 48.3, 45.6 and 43.4 dB for ch0, ch1 and ch2 before the leaves are drawn, at least 43 dB for every channel. ch0 extracted: 45.57 to 47.60 dB in CI.
   * - ch0's supply rejection was given as the drawn macro's, but channel_psrr runs the extracted leaves without its wiring, with the sink alone on IREF.
     - medium
     - The documents name those conditions.
     - No row runs the macro's supply path.
   * - The lower channels' supply path grows as 1/I, 6 and 12 dB worse than ch0's, and no row measured it. Above the series resistor's zero BP is a high impedance and the coupling rises.
     - high
     - Wells on the sources, which removes the 1/I path, and a supply row for every channel at its own centre.
     - Own rows supply_rejection_ch1 and _ch2 in signoff/bank.toml. `make psrr` records every channel from 20 Hz to 20 kHz at every corner and temperature in doc/psrr.md, with doc/curves/supply_rejection.png.
   * - An lvt PMOS diode and output mirror would give mnc's cascode room but cost 1.85 times the mirror's offset share, 12.9 mV at 3 sigma from ch2's PMOS mirror alone. A 30-sample estimate also moves by about ±13 % with the draw, so a true 11.25 mV read above 15 mV in about one CI run in nine over six rows.
     - medium
     - The mirrors stay standard VT, and only the cascodes are lvt, whose mismatch reaches the input through their own gain. mkc is self-biased on the gate of mnc and needs no lower node c. ch2's PMOS mirrors take twice ch0's segments, and ota_f0's output segments are lengthened against the systematic offset of its 7:5 PMOS mirror (doc/notes/pmos-stack-ratio.md, doc/notes/bank-offset.md).
     - Own offset rows of all six OTAs (9.32 mV worst of 30 samples). `make offsets`, 100 samples at tt, in the README.
   * - Waking a channel by pulling its tail gates to VDD and isolating them from VBP would dump their charge onto the shared line, starve every running tail and move OUT0 by 0.1 to 0.3 V.
     - high
     - For the enables, a series switch in each tail and buffer stack with every tail gate kept on VBP, and a MOS decoupling capacitor on VBP. Not built here: the enables follow the drawn bank.
     - The enables' own row on the output step of a running channel, with the enables.

The review found sound the 1 fF bound from each output to VBP, the leaf area estimate of the drawn bank, the bank's current at the top code, the off current and turn-on time of a channel, and the handling of the MIM double count in the macro's untuned centre frequency row. Every row of signoff/ciegm.toml and signoff/bank.toml is met, and signoff/pending is empty.
