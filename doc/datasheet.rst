=====================================
ciegm band-pass channel, datasheet
=====================================

1 Description
=============

ciegm is a nanowatt Gm-C band-pass channel for an always-on acoustic front end on the SKY130 1.8 V devices. It centres at 618 Hz with a quality factor of 1.4, passes 437 to 875 Hz with unity gain at the centre and draws 0.46 uA from a 1.8 V supply, the reference current excluded, with its analog ground at 0.50 V. The filter is a two-integrator biquad of four Krummenacher linearized OTAs, whose pfet_01v8_lvt input pairs have their sources joined by a diffusor pair, one diffusor gated by each input. Each side's input device and diffusor sit in an n-well on their own source, and Gm stays within 10 % over at least 655.9 mVpp of differential input at every corner. Cascodes on the OTA mirrors keep the supply out of the signal path, and, on the extracted leaves without the macro's wiring and with the reference sink alone on IREF, the gain from IN is at least 45.6 dB above the gain from VDD at 618 Hz. On the drawn macro it falls below that, because the IREF trunk couples to BP and VCM, and capacitance on IREF lowers it further. A static five-bit code scales every tail current from 0.67 to 1.67 times its nominal value, and the trim search places f0 within 1.1 % of 618 Hz at every corner and temperature. Every block is drawn, and the channel is one macro of 381.3 × 733.3 um (0.280 mm²) that is signed off on its extracted netlist.

The block diagram below shows the channel subcircuit (circuits/channel.spice).

.. code-block:: text

    IN ──►[ota    xin  + IN  − VCM]──┐
                                      ├─ BP ─┬─ intcap (R1, C1) ─ VSS
          [ota    xq   + VCM − BP ]──┤      ├──►[ota_f0 xlp + BP − VCM]── LP ─┬─ intcap (R2, C2) ─ VSS
          [ota_f0 xfb  + VCM − LP ]──┘      │                                 │
                    ▲                        └──►[buffer]──► OUT (1 pF)        │
                    └──────────────────────────────────────────────────────────┘
    IREF ◄── bias (21 LSB base + 5-bit trim) ── VBP ──► every tail (9 LSB) and the buffer source
               ▲
    trim0..trim4

With C1 = C2 = C, the centre frequency is f0 = Gm_f0/(2πC), Q = Gm_f0/Gm = 1.4 and the centre gain is Gm_xin/Gm_xq = 1. The loop OTAs (ota_f0) differ from ota only in their 7:5 output mirrors. Each intcap is 15 cap_mim_m3_1 units of 31.15 um (29.5 pF at tt) in series with 0.34 MOhm of res_high_po in seven segments, whose phase advance cancels the lag of the OTA output mirrors (14.8 us at tt). The bias diode is a base of 21 LSB and five binary units of 1 to 16 LSB, each on while its bit is low, and a tail unit is 9 LSB, so the tail current is IREF · 9/(52 − code). The nominal code 17 gives 9/35 of IREF, 25.7 nA at 100 nA.

In each OTA the input device and diffusor of one side (m1a, m2a) sit in an n-well on source s1 and those of the other side (m1b, m2b) in an n-well on s2, so no gate capacitance of the input stage faces VDD. With the body on the source, Gm = gm1/(1 + S1/(4 n S2)), where n is the body factor of the input stack (about 1.23) and S1/S2 = 6. The NMOS mirror of diode b into the PMOS diode (mnc) and diode b itself stand under self-biased cascodes (mkc, mkb) on the gate of mnc, and the PMOS diode and output stand under lvt cascodes (mqd, mqo) on node c, the gate of the PMOS mirrors. Node c follows VDD, and the cascodes keep that from reaching the output as a current (doc/notes/supply-rejection.md). They need no bias line. The PMOS output segments of ota_f0 are 19.21 um long against 19.09 um in its diode, because the kit's PMOS model passes the current of a stack somewhat shorter than its segments add up to, which weighs more on the shorter output stack and gave the 7:5 ratio a systematic offset at equal lengths (doc/notes/pmos-stack-ratio.md).

The channel subcircuit has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Description
   * - IN
     - input
     - signal about VCM, driven through 10 kOhm in every testbench
   * - VCM
     - input
     - analog ground of the preceding stage, 0.50 V, driven through 10 kOhm in every testbench
   * - IREF
     - bias
     - reference current of 100 nA, sunk from this pin by the host; the pin is also the bias line VBP
   * - trim0 to trim4
     - input
     - static trim code, trim0 the least significant bit, 1.8 V CMOS levels held by the host, nominal code 17; a high bit switches its diode unit off by pulling its source to VSS
   * - OUT
     - output
     - band-pass output, 0.12 to 0.44 V above BP (section 6), for a load of 1 pF
   * - VDD
     - supply
     - 1.7 to 1.9 V
   * - VSS
     - supply
     - ground

2 Operating conditions
======================

The rows of section 3 hold under the conditions below. The corners are tt (1.8 V, 27 C), slow (ss devices, 1.7 V, resistor and capacitor corners high) and fast (ff devices, 1.9 V, resistor and capacitor corners low), each also at 0 and 70 C where a row asks for temperature.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference current IREF
     -
     - 100
     -
     - nA
   * - Trim code
     - 0
     - 17
     - 31
     -
   * - Analog ground VCM
     - 0.45
     - 0.50
     - 0.55
     - V
   * - Load at OUT
     -
     - 1
     -
     - pF

The VCM range is the span over which the distortion rows are held. In every CI run the own rows thd_vcm_margin (every corner at 0 and 70 C), thd_top_code (code 31 at slow, 70 C) and thd_bottom_code (code 0 at fast, 0 C) run the THD bench at VCM 0.45 and 0.55 V, and the worst figure is 1.78 % at the top code and 0.55 V (section 3). `make vcm` (sweeps/vcm_range.py, doc/vcm_range.md) runs the benches of the locked rows at both ends of the window and the short benches beyond it. It was run on the cells of section 3, at tt with both 30-sample offset runs and at slow and fast at 0 and 70 C, on the extracted cells at the nominal code. Every binding row of those benches holds at both ends. The worst THD is 0.42 % at 0.45 V (fast, 70 C) and 0.61 % at 0.55 V (slow, 0 C). With the wells of the input pairs on their sources the input devices need less VSG, so the range of the input stage moved up: the stretch row of Gm within 10 % over 600 mVpp now misses at 0.45 V (554.8 mVpp at fast, 70 C) and holds at 0.55 V (621.7 mVpp at slow, 0 C). Beyond the window every binding row of the short benches (ota_dc, channel_ac, channel_thd) holds at 0.40 V, with THD at 0.87 % and a Gm linear range of 449.6 mVpp (both fast, 70 C), and at 0.65 V, with 1.05 % and 443.2 mVpp (both slow, 0 C). The nominal 0.50 V therefore lies at least 100 mV inside the edges of every binding row, and between 0 and 50 mV above the edge of the stretch row. The trim, headroom, supply-current and supply-rejection benches were not run at the ends.

3 Electrical characteristics
============================

The table gives the least, typical and greatest value of each figure over the corners. Unless its source column says otherwise, a figure comes from one `signoff run signoff/ciegm.toml`, made by `.ci/run` on a clean clone, with the extracted netlists (capacitance only) of all five leaf cells, ota, ota_f0, bias, buffer and intcap, without the wiring of the macro, at the corners of section 2, VCM 0.50 V and the nominal code 17. Typical is tt at 27 C, or the two tt values at 0 and 70 C where the row runs at those temperatures only. Model figures come from the model bench of the same run, which takes its parameters from block simulations at each corner, each at its own temperature (tt 27 C, slow 0 C, fast 70 C). For the model the three columns give slow, tt and fast in that order.

The extraction of the drawn intcap counts the met4 over met3 area capacitance under the MIM top plates although the capm layer shields it, 1.20 pF at each capacitor, so in every transistor figure below that depends on C the capacitors read about 4 % high and f0 about 4 % low (doc/notes/mim-double-count.md). The row "MIM top plates counted once" comes from the same deck with that term taken out of intcap (channel_ac_shielded), and the trim search and the model bench take the same netlist. The nominal code centres f0 at tt with the plates counted once (617.7 Hz). On the extracted macro (signoff/channel.toml), whose wiring lowers f0 by 0.31 to 0.39 % against the extracted leaves, f0 runs from 492.3 Hz (slow, 70 C) to 693.3 Hz (fast, 0 C).

.. list-table::
   :header-rows: 1
   :widths: 30 12 16 12 8 22

   * - Figure
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Centre frequency f0, nominal code
     - 493.9
     - 594.2
     - 695.9
     - Hz
     - extracted, slow 70 C and fast 0 C
   * - Lower −3 dB edge
     - 347.7
     - 420.5
     - 496.2
     - Hz
     - extracted
   * - Upper −3 dB edge
     - 701.5
     - 839.3
     - 975.8
     - Hz
     - extracted
   * - f0, lower and upper edge, MIM top plates counted once
     -
     - 617.7, 438.0, 871.1
     -
     - Hz
     - extracted, tt only, channel_ac_shielded
   * - Quality factor
     - 1.381
     - 1.419
     - 1.463
     -
     - extracted
   * - Centre gain, small signal
     - −0.37
     - −0.15
     - +0.10
     - dB
     - extracted
   * - Gain at 618 Hz, 100 mVpp, after power-up from 0 V
     -
     - −0.20
     -
     - dB
     - extracted, tt only
   * - OTA Gm at zero input (ota)
     - 75.8
     - 89.7, 77.0
     - 91.1
     - nS
     - extracted, ota_dc, output at VCM
   * - Gm within 10 %, differential input
     - 655.9
     - 834.0, 776.2
     - 850.7
     - mVpp
     - extracted, ota_dc, output at VCM
   * - THD at 618 Hz, 400 mVpp out
     - 0.28
     - 0.28, 0.28
     - 0.37
     - %
     - extracted
   * - THD at 400 mVpp out, VCM 0.45 and 0.55 V
     - 0.25
     - 0.26 to 0.34
     - 0.61
     - %
     - extracted
   * - THD at 400 mVpp out, 10 mismatch samples
     - 0.28
     -
     - 0.37
     - %
     - extracted, fast 0 C
   * - THD at 400 mVpp out, top code 31, VCM 0.45, 0.50, 0.55 V
     -
     - 0.76, 1.25, 1.78
     -
     - %
     - extracted, slow 70 C
   * - THD at 400 mVpp out, bottom code 0, VCM 0.45, 0.50, 0.55 V
     -
     - 0.40, 0.38, 0.37
     -
     - %
     - extracted, fast 0 C
   * - Output noise, 100 to 1250 Hz
     - 84.7
     - 90.3, 104.8
     - 112.2
     - uVrms
     - extracted, .noise
   * - ota offset, mean ± 3 sigma of 30 samples
     - −7.90
     -
     - +8.10
     - mV
     - extracted ota, tt
   * - ota_f0 offset, mean ± 3 sigma of 30 samples
     - −8.41
     -
     - +9.32
     - mV
     - extracted ota_f0, tt
   * - Supply current, IREF excluded, nominal code
     -
     - 0.457
     -
     - uA
     - extracted, tt only
   * - Supply current, IREF excluded, top code 31
     -
     - 0.763
     -
     - uA
     - extracted, tt only
   * - OTA phase margin as a follower
     - 89.1
     - 89.5 to 89.9
     - 90.3
     - deg
     - extracted, ota_loop
   * - Supply rejection at 618 Hz, IN gain over VDD gain
     - 45.6
     - 47.3, 46.9
     - 47.6
     - dB
     - extracted leaves, no macro wiring, channel_psrr
   * - Tuned f0 against 618 Hz, code of the trim search
     - −0.20
     - −0.14, +0.44
     - +1.10
     - %
     - extracted, MIM counted once, trim
   * - Rise of f0 from 1.65 to 1.8 times the tail current
     -
     - 3.75
     -
     - %
     - extracted, slow 70 C, VCM 0.45 V
   * - Model f0
     - 597.2
     - 617.8
     - 628.0
     - Hz
     - model, slow, tt, fast
   * - Model f0 error against the transistors
     - 0.014
     - 0.008
     - 0.002
     - %
     - model
   * - Model THD at 400 mVpp out
     - 0.41
     - 0.32
     - 0.31
     - %
     - model, slow, tt, fast
   * - Model THD at 400 mVpp, loop OTAs at ±3 sigma
     - 0.45
     - 0.37
     - 0.35
     - %
     - model, worst case, slow, tt, fast
   * - Model output level at 2 % THD
     - 762.7
     - 734.2
     - 697.8
     - mVpp
     - model
   * - Model output noise, 100 to 1250 Hz
     - 86.0
     - 97.9
     - 114.5
     - uVrms
     - model
   * - Model dynamic range, 2 % THD to noise
     - 69.9
     - 68.5
     - 66.7
     - dB
     - model


The Gm linear range is measured by ota_dc with the OTA output held at VCM by the bench, so it is the range of the input stage alone. In the channel each output swings 0.2 V either side of VCM at 400 mVpp, down to about 0.3 V, where the NMOS output stacks set the limit. The THD rows cover that swinging output at VCM 0.45, 0.50 and 0.55 V, over mismatch and at both ends of the code. THD is highest at the top code at slow, 70 C, where the tails sit near the edge of saturation at 1.7 V (doc/notes/tuning-headroom.md).

Every OTA is sized for a 3 sigma offset of about 10 mV, because a 3 sigma read from 30 samples moves by about ±13 % with the draw. `make offsets` (sweeps/offsets.py) runs the offset deck of every OTA of the bank over 100 mismatch samples at tt outside CI, ch0's OTAs extracted and the lower channels' as schematics. The table gives 3 sigma of each, the one of mean ± 3 sigma farther from zero, from its run on commit 84e315d, whose circuits are those of the CI run. Every OTA stays within 11.25 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - OTA
     - ota
     - ota_f0
     - ota_ch1
     - ota_f0_ch1
     - ota_ch2
     - ota_f0_ch2
   * - 3 sigma of 100 samples
     - −8.72 mV
     - −9.65 mV
     - 7.75 mV
     - −8.32 mV
     - −7.64 mV
     - −7.98 mV

The model's THD at 400 mVpp is compared below with the transistors' at each corner's own temperature. The transistor figures at slow, 0 C and fast, 70 C are those of the thd row in the run above. That row runs tt at 0 and 70 C only, where it gives 0.28 % at both, and the transistor channel was not run at tt, 27 C on the present cells. The transistor runs read the extracted intcap as it is, and the model reads it with the top plates counted once, so the 618 Hz tone lies about 4 % further above f0 in the transistor runs.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Transistors
     - Model
     - Model against transistors
   * - tt, 27 C
     - not run
     - 0.324 %
     -
   * - slow, 0 C
     - 0.367 %
     - 0.413 %
     - +13 %
   * - fast, 70 C
     - 0.297 %
     - 0.312 %
     - +5 %

The split of the mirror lag between the two diodes of an OTA (MIRROR_SPLIT in ciegm/model.py) was fitted to tone runs of the cells before the NMOS mirrors were resized (doc/notes/model-thd.md), and it was not refitted to the resized mirrors or to the cascodes. No row bounds the model's THD. The model solves the channel once more with the two loop OTAs (xlp and xfb) moved by plus and minus 10.86 mV in every combination of signs. That is 3 sigma of the ota_f0 offset of the first drawn cell, above the 9.32 mV of the present one. Its worst THD at 400 mVpp is then 0.37 % at tt, 0.45 % at slow and 0.35 % at fast. The input capacitance of each node follows its voltage, with the change held to the pins' own capacitance at VCM so that no swing takes a node below zero (doc/notes/model-pin-law.md). The model's centre frequency lies within 0.014 % and its Q within 0.1 % of the transistors' at every corner, and its noise lies 1.5 % and 2.0 % above channel_noise at slow, 0 C and fast, 70 C. At the nominal code the transistors' centre frequency moves by −17 % and +17 % over the corners, with temperature and with the capacitor corner. Section 6 gives what the trim holds.


4 Typical curves
================

The curves below come from one run of `make curves` (sweeps/curves.py), with the extracted netlists of ota, ota_f0, bias, buffer and intcap, at VCM 0.50 V and the nominal code, each corner at its own temperature. The extracted intcap is read as it is, so f0 sits about 4 % below its value with the MIM top plates counted once. doc/curves.md lists the commands of that run and the figures read from each curve.

.. image:: curves/ac_response.png
   :width: 80 %

Figure 1 gives the channel's gain at tt, slow and fast (channel_ac). The centre frequency is 594.2, 576.8 and 601.2 Hz, with a Q of 1.419, 1.381 and 1.463.

.. image:: curves/ota_gm.png
   :width: 80 %

Figure 2 gives the Gm of ota against its differential input at the same corners (ota_dc, output held at VCM). Gm at zero input is 84.1, 91.1 and 75.8 nS, and within ±0.45 V the curve peaks 0.5, 3.1 and 0.4 % above that value before it falls (numerical derivative of the same records).

.. image:: curves/thd_level.png
   :width: 80 %

Figure 3 gives THD at 618 Hz against the output level at tt, for the transistor channel (channel_thd_level) and for the model. THD stays below 0.49 % up to 600 mVpp on the transistors and reaches 1.09 % at 702 mVpp, and the model reaches 2 % at 734 mVpp (section 3). Between 300 and 600 mVpp the model reads 15 to 21 % above the transistors (section 3 gives why).

.. image:: curves/noise_density.png
   :width: 80 %

Figure 4 gives the output noise density at tt from .noise and from the model, 4071 and 4164 nV/√Hz at 618 Hz.

.. image:: curves/f0_iref.png
   :width: 80 %

Figure 5 gives the centre frequency against IREF at tt and the nominal code (channel_iref). It rises from 387.5 Hz at 50 nA to 898.0 Hz at 200 nA, a factor of 2.32 for a factor of 4 in current, because the input pairs move toward strong inversion.

5 Layout
========

Every block of the channel is drawn by one of two klayout.db scripts. layout/core.py draws the two OTAs, the bias bank and the buffer from the same description that types out their netlists (ciegm/cells.py), so a change of a size or a segment count moves both views, and it draws the integrating capacitor to the sizes of its netlist. layout/channel.py places the eight cells and wires them into the channel macro. Each leaf passes the kit's KLayout DRC deck and Magic's full rules and matches its schematic in netgen in its own `signoff run` (signoff/ota.toml, ota_f0.toml, bias.toml, buffer.toml and intcap.toml), and so does the macro in signoff/channel.toml, whose extraction covers every block and the wiring between them. The sizes and areas below are those that the layout scripts print and signoff reports in the CI run of section 3.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Cell
     - Size
     - Area
   * - ota
     - 164.6 × 199.4 um
     - 32 828 um²
   * - ota_f0
     - 168.2 × 204.8 um
     - 34 454 um²
   * - bias
     - 183.7 × 193.1 um
     - 35 467 um²
   * - buffer
     - 156.8 × 30.2 um
     - 4 739 um²
   * - intcap
     - 159.8 × 115.0 um
     - 18 378 um²
   * - channel (the macro)
     - 381.3 × 733.3 um
     - 279 620 um²

Each OTA places its input and diffusor units in one common-centroid column at the top of the cell, m1a m1b m1b m1a above m2b m2a m2a m2b. Every one of these eight rows has an n-well island of its own, no wider than the row and tied by an n-tap ring to s1 for the m1a and m2a rows and to s2 for the m1b and m2b rows. The input units therefore all see the same well edges. The gates of INP and INN and their tracks stay over the islands of their own side, and no part of them lies over the n-well at VDD. The islands are spaced 1.4 um from one another and from the well at VDD. Where a row has no strip end on its source, its ring is tied to the source's track through its side. In the extracted cells each source carries about 296 fF of well to VSS.

The tails sit in the n-well at VDD, one row each between dummy rows. The same well holds the PMOS diode and output (mpd, mpo) in an array five units wide with one shared centroid and a dummy row below it, and along its lower edge one row of the PMOS cascodes (mqd, mqo) between dummies. In ota_f0 the output units are 19.21 um long and the diode's 19.09 um, and each unit is centred in a slot of the longer length, so the array keeps its pitch. Under the n-well one row holds the NMOS cascodes (mkb, mkc) between dummies, and below it the NMOS mirror stacks (mda, mdb, mnc, mno) share one centroid in an array seven units wide, with a dummy row along both long edges. Both units of a cascode pair face the same way and are placed symmetrically about the axis of the cell. Every row ends in a dummy at both sides, empty slots hold dummies, and each cell has a p-tap ring and a tap bar under every row.

Node c, the gate of the PMOS mirrors, moves with VDD. Any capacitance from c to VSS, or to a node close to VSS, therefore injects the supply into the output. c is taken from the drain of mkc to the drain of mqd, which lies directly above it, in met1 across the gap under the n-well. Above that gap c runs only over the n-well at VDD, in a column between the n-tap ring and the right edge of the well, which is widened to make room for it. OUT leaves the cell on the left and c runs on the right, so the two are never routed side by side. The table below gives the capacitance of c in the extracted cells by the net that it faces, with the internal nodes of the PMOS stacks counted as VDD.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Cell
     - c in all
     - To VDD
     - To VSS
     - To qd and qo
     - To other nets
   * - ota
     - 131.8 fF
     - 118.1 fF
     - 3.3 fF
     - 9.6 fF
     - 0.8 fF
   * - ota_f0
     - 124.4 fF
     - 107.1 fF
     - 3.7 fF
     - 12.8 fF
     - 0.8 fF

For every matched pair, `python3 -m layout.core` prints how far apart the centroids of its two halves are and the least distance from any of its units to the edge of its own n-well, or to the nearest n-well for a unit in the substrate. Centroids are weighted by gate area, and the distance to the well is taken from the unit's diffusion. The tails and the bias strips run across the full width of the well, and the input units across their islands, so their end segments lie 1.71 um from the side edges and both halves of a pair see the same edge. mt1 and mt2 fill one row each, 4.95 um apart, and each cascode pair has one unit a side, one slot (5.64 um) apart. The table gives the pairs of ota and ota_f0 as drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Pair
     - Centroids apart, ota
     - To n-well, ota
     - Centroids apart, ota_f0
     - To n-well, ota_f0
   * - m1a/m1b
     - 0.00 um
     - 1.71 um
     - 0.00 um
     - 1.71 um
   * - m2a/m2b
     - 0.00 um
     - 1.71 um
     - 0.00 um
     - 1.71 um
   * - mt1/mt2
     - 4.95 um
     - 1.71 um
     - 4.95 um
     - 1.71 um
   * - mda/mdb
     - 0.00 um
     - 17.37 um
     - 0.00 um
     - 17.87 um
   * - mda/mno
     - 0.00 um
     - 17.37 um
     - 0.00 um
     - 17.87 um
   * - mdb/mnc
     - 0.00 um
     - 17.37 um
     - 0.00 um
     - 17.87 um
   * - mkb/mkc
     - 5.64 um
     - 1.63 um
     - 5.64 um
     - 1.63 um
   * - mpd/mpo
     - 0.00 um
     - 15.25 um
     - 0.00 um
     - 15.65 um
   * - mqd/mqo
     - 5.64 um
     - 4.95 um
     - 5.64 um
     - 4.95 um

The buffer's current source is one tail unit between dummy rows in the n-well at VDD. The lvt follower sits below it in an n-well island of its own, ringed by an n-tap on OUT and no wider than the follower needs, which holds the load of the well on OUT to 17.0 fF in its extraction (doc/notes/follower-well.md). The integrating capacitor is 15 MIM units of 31.15 um in three rows of five on one met3 bottom plate, with their met4 top plates strapped together, and its seven res_high_po segments (w = 0.35, l = 47 um) run in a serpentine below them over a p-tap bar for their body. The last segment rises in a via stack to the top plates, 3 um clear of the bottom plate.

The bias bank draws its diode as one column of strips between dummy rows, each strip a tail unit's width and segment with 9 segments in series. The base units and the trim units lie symmetric about the middle row and share one centroid, 1.71 um from the n-well edge, and the switches and pull-downs of the five bits form one row each. Narrower strips were tried first and carried a third more current per W/L than the tail unit, which moved the tail current by a quarter (doc/notes/trim-strip-width.md).

In the macro the four OTAs sit in two columns, with a channel of met3 trunks on either side and one between them. The left column is mirrored, so every OTA output faces the middle channel, which carries BP and LP alone with VCM and IREF. C2 and C1 sit above the columns as mirror images about the middle channel, and the bias bank and the buffer below them. Trunks of one net in different channels are joined by met4 bars in the gaps between the rows. IN and OUT take the outer trunks of the outer channels, every port leaves at the bottom edge on met3, and BP and LP are labelled on their trunks for probing. At every corner and temperature of signoff/channel.toml the extracted macro centres 0.31 to 0.39 % below the extracted leaves of signoff/ciegm.toml, which is the share of the wiring (doc/notes/wire-loads.md). The macro takes 32 % more area than its leaves, most of it in the trunks, and the bias bank, which grew with the trim, leaves a bare area beside the buffer. The pictures below are made by layout/picture.py (`make picture`), the macro first and then one ota.

.. image:: layout_channel.png
   :width: 60 %

.. image:: layout_ota.png
   :width: 60 %

6 Use
=====

The channel needs VCM from a low-impedance source shared with the preceding stage, a reference current of 100 nA sunk from IREF and a static trim code on trim0 to trim4. The output follower is meant to drive the gate load of the next stage, up to 1 pF. The figures an integrator needs are listed below. They come from one run of `make integration` (sweeps/integration.py), on the extracted ota, ota_f0, bias, buffer and intcap at the nominal code, at tt (27 C) and at slow and fast at 0 and 70 C, and doc/integration.md gives every corner and the commands.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Min
     - Typ
     - Max
     - Unit
   * - DC level of OUT above BP
     - 117
     - 292
     - 436
     - mV
   * - DC level of BP and LP
     - 499.3
     - 500.1, 500.1
     - 500.6
     - mV
   * - IREF pin voltage, 100 nA sunk
     - 397
     - 542
     - 708
     - mV
   * - Load of IN at 618 Hz, capacitance
     - 689
     - 715
     - 738
     - fF
   * - Load of VCM at 618 Hz, capacitance
     - 1348
     - 2214
     - 2940
     - fF
   * - Power-up, supply ramp to within 1 dB of the final gain
     - 3.23
     - 4.25
     - 4.27
     - ms
   * - Supply rejection at 618 Hz, signal gain over VDD gain, extracted leaves, no macro wiring (channel_psrr)
     - 45.6
     - 47.2
     - 47.6
     - dB

OUT sits 117 mV above BP at fast, 70 C and 436 mV above it at slow, 0 C, so the next stage must accept 0.61 to 0.94 V. The IREF sink must stay in saturation down to 0.40 V. Capacitance on IREF lowers the supply rejection, which was measured with none. IN, VCM and the code lines reach MOS gates only, and the kit's models carry no gate current, so their DC load is the gate leakage of the silicon, which was not simulated. The VCM pin carries the inputs of four OTAs whose other inputs move with BP and LP, so its current is not in quadrature with its voltage, and it returns a conductance of −6.1 to −8.9 nS to its source at 618 Hz. With the wells of the input pairs on their sources, IN and VCM carry about a quarter and a third less capacitance than with the wells on VDD.

The supply rejection is the gain from IN over the gain from VDD to the channel's output at its centre. In the CI run of section 3 it is 45.57 dB at worst (slow, 0 C) and 47.60 dB at best (fast, 0 C) for the extracted leaves without the macro's wiring (channel_psrr), against the project's own row of 40 dB. On the drawn macro the rejection falls below these figures, because the IREF trunk couples to BP and VCM. In the bank's run the same output gives 44.89 to 47.26 dB, and ch1 and ch2 give 45.47 to 46.72 dB and 43.42 to 44.52 dB at their own centres, both lowest at slow, 70 C (bank_psrr, section 8). A supply tone used to reach BP and LP mainly through the gate capacitance of the input pairs to their n-well on VDD and through the output conductance of mnc, whose drain follows VDD. The wells on the sources and the cascodes of section 1 close both paths. What remains is the tails through VBP in ch0, and the capacitance of node c to VSS and the cascoded mirrors' own conductance in ch1 and ch2 (doc/notes/supply-rejection.md).

.. image:: curves/supply_rejection.png
   :width: 80 %

Figure 6 gives the gain from VDD to each output against frequency, with the gain from IN dashed, each channel at the corner and temperature of its lowest rejection at its centre. It comes from one run of `make psrr` (sweeps/psrr.py, doc/psrr.md), ch0 from channel_psrr on its extracted leaves without the macro's wiring and ch1 and ch2 from bank_psrr on their schematics with estimated wire loads, beside ch0's extracted cells. Taken as the gain from IN at the centre over the gain from VDD at each frequency, the worst rejection over every corner at 0 and 70 C is 45.27, 44.29 and 42.21 dB in the pass bands of ch0, ch1 and ch2. From the upper band edge to 20 kHz it is 46.88, 39.66 and 41.66 dB, the last two at 20 kHz (slow, 0 C). ch1 therefore falls just below 40 dB at the top of the audio band, where no row holds it. On the drawn macro ch0's rejection falls below its leaves' figures above the pass band too.

The centre frequency follows the MIM capacitance and the Gm of the OTAs. At the nominal code the capacitor corners alone move it by about ±12 % (C1 is 33.1 pF at the high corner and 26.1 pF at the low one, from the model bench), and temperature moves it from 633.3 Hz at 0 C to 544.4 Hz at 70 C at tt. The host holds a five-bit code that scales every tail current by 9/(52 − code) against IREF. The trim bench (benches/trim.py) finds the code nearest 618 Hz at a corner by bisection on the channel's AC response, with the MIM top plates counted once, and the table gives its result at every corner and temperature in the CI run of section 3.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 12 10 16 20

   * - Corner
     - Code
     - Tuned f0 (Hz)
     - Error
     - Q
     - Centre gain (dB)
     - Step down, up
   * - tt, 0 C
     - 13
     - 617.16
     - −0.14 %
     - 1.432
     - −0.06
     - 1.55 %, 1.59 %
   * - tt, 70 C
     - 22
     - 620.73
     - +0.44 %
     - 1.419
     - −0.17
     - 1.98 %, 2.04 %
   * - slow, 0 C
     - 19
     - 618.89
     - +0.14 %
     - 1.381
     - −0.38
     - 1.81 %, 1.86 %
   * - slow, 70 C
     - 27
     - 624.82
     - +1.10 %
     - 1.369
     - −0.49
     - 2.35 %, 2.44 %
   * - fast, 0 C
     - 6
     - 616.77
     - −0.20 %
     - 1.488
     - +0.28
     - 1.32 %, 1.35 %
   * - fast, 70 C
     - 16
     - 617.47
     - −0.09 %
     - 1.476
     - +0.17
     - 1.58 %, 1.71 %

The codes span 6 to 27, which leaves four codes above the slowest corner and six below the fastest for the spread of a channel. The steps grow with the code, because each LSB is a larger share of the current and because f0 rises faster with the current at slow, 70 C. The largest seen is 2.44 % at slow, 70 C between codes 27 and 28. The code moves Q and the centre gain, because the phase advance of intcap's resistor grows with f0 while the mirror lag does not. At the top code at slow, 70 C Q is 1.348 and the centre gain −0.63 dB, and at the bottom code at fast, 0 C they are 1.489 and +0.30 dB, each inside 1.31 to 1.51 and ±1 dB. THD at 400 mVpp stays at or below 1.78 % at the top code and 0.40 % at the bottom code with VCM at 0.45 to 0.55 V. At slow, 70 C, 1.7 V and VCM 0.45 V f0 still rises by 3.75 % from 1.65 to 1.8 times the nominal tail current, with a centre gain of −0.68 dB at 1.8 times (channel_headroom), because the NMOS mirrors run at IC 2.3 (doc/notes/tuning-headroom.md). Node c then sits at 0.25 V and the cascode of mnc leaves saturation, which the rows allow. At fixed code 17, `make integration` finds that 145.6 nA of IREF brings f0 to 618 Hz at slow, 70 C and 82.2 nA at fast, 0 C (doc/integration.md, section 7). The tuning loop itself, a replica biquad or a reference tone that sets the code, is not part of this IP.

The channel is ch0 of a bank of three, whose lower channels (218.5 to 437.5 Hz and 109.3 to 218.8 Hz) share its bias bank and trim code. Section 8 gives the bank.

7 Limits
========

Every locked row of the specification is met at every corner in the runs of section 3, including both stretch rows (Gm within 10 % over 600 mVpp, worst 655.9 mVpp at fast, 70 C, and the model dynamic range of at least 55 dB, worst 66.7 dB at fast). The three rows at tt that depend on C read the extracted capacitors with the MIM top plates counted twice and are met about 1 % inside their lower limits (594.2 Hz against 587.1 Hz), and with the plates counted once they give 617.7, 438.0 and 871.1 Hz. Every own row of the project is met as well. These are THD with VCM 50 mV off its nominal, over 10 mismatch samples and at both ends of the code, the trim rows, the headroom rows, the supply current at the top code and the supply rejection of at least 40 dB, whose worst figure is 45.57 dB. The own rows of the bank in signoff/bank.toml are met too, among them the supply rejection of ch1 and ch2 (section 8). Every configuration of the CI run ends SIGNOFF PASS, and signoff/pending, which CI prints on every run, is empty.

The following are outside this IP as built: the layout of the lower channels of section 8 and the tuning loop.

8 Bank of three channels
========================

The channel is ch0 of a bank of three channels an octave apart (circuits/bank.spice): ch0 at 618 Hz, ch1 at 309 Hz and ch2 at 154.5 Hz. They share IN, VCM, IREF, the trim code and one bias bank, and each drives its own output (OUT0, OUT1, OUT2) into 1 pF through ch0's buffer. The tails, input pairs and diffusors of ch1 and ch2 have 2 and 4 times ch0's series segments at the same width on the same VBP, so they carry 1/2 and 1/4 of ch0's current at the same inversion coefficient, and one code scales every channel alike. Every OTA of the bank has ch0's input wells on the sources and ch0's mirror cascodes. The NMOS mirrors of both lower channels and the PMOS mirrors of ch2 have twice ch0's segments, for the offset (doc/notes/bank-offset.md). Each lower channel has a capacitor of its own at BP and at LP, sized for the larger pins of its input devices, with a series resistor sized from its own mirror lag (doc/notes/bank-pin-capacitance.md). The lower channels are not drawn yet, so their figures are those of the schematics with estimated wire loads, beside ch0's extracted leaves.

The table below gives the sizes that differ between the channels (ciegm/cells.py).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Item
     - ch0
     - ch1
     - ch2
   * - Tail, input pair, diffusors
     - as drawn
     - 2 × the segments
     - 4 × the segments
   * - Tail current at the nominal code
     - 25.7 nA
     - 12.9 nA
     - 6.4 nA
   * - NMOS mirrors
     - as drawn
     - 2 × the segments
     - 2 × the segments
   * - PMOS mirrors
     - as drawn
     - as drawn
     - 2 × the segments
   * - Side of the 15 MIM units at BP, at LP
     - 31.15 um, 31.15 um
     - 30.00 um, 31.14 um
     - 28.21 um, 30.67 um
   * - Series res_high_po (w 0.35, l 47 um)
     - 7 segments
     - 27 segments
     - 35 segments
   * - PMOS output segment of ota_f0 (7:5)
     - 19.21 um
     - 19.17 um
     - 19.13 um

.. image:: curves/bank_response.png
   :width: 80 %

Figure 7 gives the gain from IN to each output at tt, 27 C and the nominal code, from one run of `make bank` (sweeps/bank.py, doc/bank.md) with ch0's cells extracted and the lower channels' as schematics. The same run gives the figures below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 12 24

   * - Channel
     - f0 (Hz)
     - Lower edge (Hz)
     - Upper edge (Hz)
     - Q
     - Centre gain (dB)
   * - ch0, extracted
     - 594.15
     - 420.52
     - 839.30
     - 1.419
     - −0.15
   * - ch1, schematic
     - 309.13
     - 218.43
     - 437.43
     - 1.412
     - +0.03
   * - ch2, schematic
     - 154.75
     - 109.35
     - 219.21
     - 1.409
     - +0.23

ch0's extracted intcap counts the MIM top plates twice, which puts its centre 4 % low (617.7 Hz counted once), and the lower channels' capacitors are schematics. The same run builds the model of each lower channel from its own block runs at every corner, and its centre frequency lies within 0.56 % of the transistors' (doc/bank.md, section 2).

The table below gives the worst figure of each own row of signoff/bank.toml over the corners, each at 0 and 70 C where the row asks for temperature, from the CI run of section 3. Every row is met, and the configuration ends SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 14 12 8

   * - Row
     - ch1 limit
     - ch1
     - ch2 limit
     - ch2
     - Unit
   * - Centre frequency, tt
     - 309 Hz within 5 %
     - 309.13
     - 154.5 Hz within 5 %
     - 154.75
     - Hz
   * - Centre frequency, every corner, untuned
     - 216.3 to 401.7
     - 256.7 to 362.5
     - 108.1 to 200.8
     - 129.8 to 179.4
     - Hz
   * - Lower −3 dB edge, tt
     - 207.6 to 229.4
     - 218.4
     - 103.8 to 114.8
     - 109.3
     - Hz
   * - Upper −3 dB edge, tt
     - 415.6 to 459.4
     - 437.4
     - 207.9 to 229.7
     - 219.2
     - Hz
   * - Centre gain, every corner
     - −1 to 1
     - +0.52
     - −1 to 1
     - +0.53
     - dB
   * - THD at the centre, 400 mVpp out
     - at most 2
     - 0.52
     - at most 2
     - 0.89
     - %
   * - Output level of the THD run
     - 392 to 408
     - 399.45
     - 392 to 408
     - 399.28
     - mVpp
   * - THD, VCM 0.45 and 0.55 V
     - at most 2
     - 0.68
     - at most 2
     - 0.99
     - %
   * - Output noise, 50 to 625 Hz and 25 to 312.5 Hz
     - at most 400
     - 117.1
     - at most 400
     - 120.9
     - uVrms
   * - ota offset, 3 sigma of 30 samples
     - ±15
     - 8.18
     - ±15
     - −7.63
     - mV
   * - ota_f0 offset, 3 sigma of 30 samples
     - ±15
     - −8.92
     - ±15
     - −9.29
     - mV
   * - Phase margin, least of both OTAs
     - at least 60
     - 88.1
     - at least 60
     - 87.8
     - deg
   * - Centre at ch0's tuned code
     - ±3
     - −0.24 to +1.17
     - ±3
     - −1.11 to +2.01
     - %
   * - Supply rejection at the centre, IN gain over VDD gain
     - at least 40
     - 45.47
     - at least 40
     - 43.42
     - dB
   * - Model centre frequency error, tt
     - at most 3
     - 0.24
     - at most 3
     - 0.33
     - %

In the same run the bank's supply bench (bank_psrr) gives 44.89 to 47.26 dB at ch0's output, against 45.57 to 47.60 dB for the channel's leaves alone (channel_psrr). With the code that the trim search picks for ch0 (benches/bank_trim.py, ch0's MIM top plates counted once), the centres of the three channels are as follows in the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 12 6 16 16 16 9 9 16

   * - Corner
     - Code
     - ch0 (Hz)
     - ch1 (Hz)
     - ch2 (Hz)
     - ch0/ch1
     - ch1/ch2
     - Centre gains (dB)
   * - fast, 0 C
     - 6
     - 616.77 (−0.20 %)
     - 308.44 (−0.18 %)
     - 153.28 (−0.79 %)
     - 1.9996
     - 2.0123
     - +0.29, +0.74, +0.78
   * - fast, 70 C
     - 16
     - 617.46 (−0.09 %)
     - 308.26 (−0.24 %)
     - 152.79 (−1.11 %)
     - 2.0031
     - 2.0175
     - +0.18, +0.55, +0.56
   * - slow, 0 C
     - 19
     - 618.89 (+0.14 %)
     - 310.20 (+0.39 %)
     - 156.80 (+1.49 %)
     - 1.9951
     - 1.9783
     - −0.38, −0.47, −0.09
   * - slow, 70 C
     - 27
     - 624.82 (+1.10 %)
     - 312.62 (+1.17 %)
     - 157.61 (+2.01 %)
     - 1.9987
     - 1.9835
     - −0.49, −0.67, −0.31
   * - tt, 0 C
     - 13
     - 617.15 (−0.14 %)
     - 309.19 (+0.06 %)
     - 155.02 (+0.34 %)
     - 1.9961
     - 1.9945
     - −0.05, +0.12, +0.33
   * - tt, 70 C
     - 22
     - 620.72 (+0.44 %)
     - 310.32 (+0.43 %)
     - 155.19 (+0.45 %)
     - 2.0003
     - 1.9996
     - −0.17, −0.08, +0.11

Over the corners and temperatures the ratio of ch0's centre to ch1's stays within 1.995 to 2.003 and that of ch1's to ch2's within 1.978 to 2.018 at the tuned code.

The three channels draw 0.833 uA together at tt, 1.8 V, the reference current excluded, against the bank's own row of at most 1.5 uA. ch1 and ch2, each run again alone on a supply of its own, take 0.242 and 0.134 uA with their buffers (bank_idd), and ch0 alone takes 0.457 uA (section 3). At 618 Hz the three input OTAs load IN with 5.13 pF beside 0.21 nS (bank_ac). A tone at one channel's centre, set for 400 mVpp at that channel's output, reaches the other two outputs within 0.15 dB of what their own small-signal gain gives, and its own output 0.06 to 0.19 dB above its small-signal share (doc/bank.md, section 3, tt, 27 C).

ch0's macro takes 0.280 mm². The lower channels are not drawn, and their area has not been estimated for the present cells, whose OTAs carry the cascodes and the input wells on the sources.
