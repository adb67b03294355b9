=====================================
ciegm band-pass channel, datasheet
=====================================

1 Description
=============

ciegm is a nanowatt Gm-C band-pass channel for an always-on acoustic front end on the SKY130 1.8 V devices. It centres at 618 Hz with a quality factor of 1.4, passes 437 to 875 Hz with unity gain at the centre and draws 0.46 uA from a 1.8 V supply, the reference current excluded, with its analog ground at 0.50 V. The filter is a two-integrator biquad of four Krummenacher linearized OTAs, whose pfet_01v8_lvt input pairs have their sources joined by a diffusor pair, one diffusor gated by each input. This keeps Gm within 10 % over at least 668 mVpp of differential input at every corner. A static five-bit code scales every tail current from 0.67 to 1.67 times its nominal value, and the trim search places f0 within 0.9 % of 618 Hz at every corner and temperature. Every block is drawn, and the channel is one macro of 381.3 × 652.8 um (0.249 mm²) that is signed off on its extracted netlist.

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

With C1 = C2 = C, the centre frequency is f0 = Gm_f0/(2πC), Q = Gm_f0/Gm = 1.4 and the centre gain is Gm_xin/Gm_xq = 1. Each intcap is 15 cap_mim_m3_1 units (28.4 pF at tt) in series with 430 kOhm of res_high_po, whose phase advance cancels the lag of the OTA output mirrors (16 us at tt). The bias diode is a base of 21 LSB and five binary units of 1 to 16 LSB, each on while its bit is low, and a tail unit is 9 LSB, so the tail current is IREF · 9/(52 − code). The nominal code 17 gives 9/35 of IREF, 25.7 nA at 100 nA.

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

The VCM range is the span over which the distortion rows are held. In every CI run the own rows thd_vcm_margin (every corner at 0 and 70 C), thd_top_code (code 31 at slow, 70 C) and thd_bottom_code (code 0 at fast, 0 C) run the THD bench at VCM 0.45 and 0.55 V, and the worst figure is 1.74 % at the top code and 0.55 V (section 3). `make vcm` (sweeps/vcm_range.py, doc/vcm_range.md) runs the benches of the locked rows at both ends of the window and the short benches beyond it. It was run on the cells of section 3, at tt with both 30-sample offset runs and at slow and fast at 0 and 70 C, on the extracted cells at the nominal code. Every binding row of those benches holds at both ends. The worst THD is 0.58 % at 0.45 V (fast, 0 C) and 0.65 % at 0.55 V (slow, 0 C). The stretch row of Gm within 10 % over 600 mVpp holds at 0.45 V but not at 0.55 V (597.9 mVpp at slow, 0 C), because the tails of the input stage lose headroom at 1.7 V. Beyond the window every binding row of the short benches (ota_dc, channel_ac, channel_thd) holds at 0.40 V, with THD at 0.49 % (fast, 0 C), and the Gm linear range fails at 0.65 V (389.9 mVpp at slow, 0 C). With the NMOS mirrors at IC 2.3 the output stacks no longer set the lower edge near 0.435 V, as they did on the earlier cells (doc/notes/vcm-window.md), so the nominal 0.50 V now lies at least 100 mV above the THD edge and about 50 mV below the edge of the stretch row. The trim, headroom, supply-current and supply-rejection benches were not run at the ends.

3 Electrical characteristics
============================

The table gives the least, typical and greatest value of each figure over the corners. Unless its source column says otherwise, a figure comes from one `signoff run signoff/ciegm.toml`, made by `.ci/run` on a clean clone, with the extracted netlists (capacitance only) of all five leaf cells, ota, ota_f0, bias, buffer and intcap, without the wiring of the macro, at the corners of section 2, VCM 0.50 V and the nominal code 17. Typical is tt at 27 C, or the two tt values at 0 and 70 C where the row runs at those temperatures only. Model figures come from the model bench of the same run, which takes its parameters from block simulations at each corner, each at its own temperature (tt 27 C, slow 0 C, fast 70 C). For the model the three columns give slow, tt and fast in that order.

The extraction of the drawn intcap counts the met4 over met3 area capacitance under the MIM top plates although the capm layer shields it, 1.15 pF at each capacitor, so in every transistor figure below that depends on C the capacitors read about 4 % high and f0 about 4 % low (doc/notes/mim-double-count.md). The row "MIM top plates counted once" comes from the same deck with that term taken out of intcap (channel_ac_shielded), and the trim search and the model bench take the same netlist. The nominal code centres f0 at tt with the plates counted once (616.6 Hz). On the extracted macro (signoff/channel.toml), whose wiring adds about 0.3 % to the capacitance at BP and LP, f0 runs from 476.6 Hz (slow, 70 C) to 717.1 Hz (fast, 0 C).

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
     - 477.9
     - 593.3
     - 719.6
     - Hz
     - extracted, slow 70 C and fast 0 C
   * - Lower −3 dB edge
     - 335.5
     - 419.1
     - 513.1
     - Hz
     - extracted
   * - Upper −3 dB edge
     - 680.9
     - 839.8
     - 1009.1
     - Hz
     - extracted
   * - f0, lower and upper edge, MIM top plates counted once
     -
     - 616.6, 436.4, 870.9
     -
     - Hz
     - extracted, tt only, channel_ac_shielded
   * - Quality factor
     - 1.366
     - 1.410
     - 1.466
     -
     - extracted
   * - Centre gain, small signal
     - −0.55
     - −0.27
     - +0.05
     - dB
     - extracted
   * - Gain at 618 Hz, 100 mVpp, after power-up from 0 V
     -
     - −0.33
     -
     - dB
     - extracted, tt only
   * - OTA Gm at zero input (ota)
     - 73.4
     - 87.4, 74.8
     - 88.5
     - nS
     - extracted, ota_dc, output at VCM
   * - Gm within 10 %, differential input
     - 668.4
     - 835.8, 984.4
     - 996.4
     - mVpp
     - extracted, ota_dc, output at VCM
   * - THD at 618 Hz, 400 mVpp out
     - 0.17
     - 0.42, 0.19
     - 0.60
     - %
     - extracted
   * - THD at 400 mVpp out, VCM 0.45 and 0.55 V
     - 0.12
     - 0.15 to 0.42
     - 0.65
     - %
     - extracted
   * - THD at 400 mVpp out, 10 mismatch samples
     - 0.54
     -
     - 0.69
     - %
     - extracted, fast 0 C
   * - THD at 400 mVpp out, top code 31, VCM 0.45, 0.50, 0.55 V
     -
     - 1.14, 1.49, 1.74
     -
     - %
     - extracted, slow 70 C
   * - THD at 400 mVpp out, bottom code 0, VCM 0.45, 0.50, 0.55 V
     -
     - 0.29, 0.30, 0.30
     -
     - %
     - extracted, fast 0 C
   * - Output noise, 100 to 1250 Hz
     - 88.4
     - 92.7, 108.1
     - 114.3
     - uVrms
     - extracted, .noise
   * - ota offset, mean ± 3 sigma of 30 samples
     - −10.05
     -
     - +9.50
     - mV
     - extracted ota, tt
   * - ota_f0 offset, mean ± 3 sigma of 30 samples
     - −7.79
     -
     - +12.69
     - mV
     - extracted ota_f0, tt
   * - Supply current, IREF excluded, nominal code
     -
     - 0.458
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
     - 89.6 to 90.2
     - 90.8
     - deg
     - extracted, ota_loop
   * - Supply rejection at 618 Hz, IN gain over VDD gain
     - 24.5
     - 25.7, 24.9
     - 25.9
     - dB
     - extracted, channel_psrr
   * - Tuned f0 against 618 Hz, code of the trim search
     - −0.56
     - −0.17, +0.01
     - +0.89
     - %
     - extracted, MIM counted once, trim
   * - Rise of f0 from 1.65 to 1.8 times the tail current
     -
     - 5.45
     -
     - %
     - extracted, slow 70 C, VCM 0.45 V
   * - Model f0
     - 576.3
     - 616.6
     - 644.9
     - Hz
     - model, slow, tt, fast
   * - Model f0 error against the transistors
     - 0.024
     - 0.002
     - 0.010
     - %
     - model
   * - Model THD at 400 mVpp out
     - 0.30
     - 0.40
     - 0.38
     - %
     - model, slow, tt, fast
   * - Model THD at 400 mVpp, loop OTAs at ±3 sigma
     - 0.34
     - 0.44
     - 0.43
     - %
     - model, worst case, slow, tt, fast
   * - Model output level at 2 % THD
     - 793.7
     - 760.3
     - 725.3
     - mVpp
     - model
   * - Model output noise, 100 to 1250 Hz
     - 89.8
     - 100.8
     - 116.6
     - uVrms
     - model
   * - Model dynamic range, 2 % THD to noise
     - 69.9
     - 68.5
     - 66.9
     - dB
     - model


The Gm linear range is measured by ota_dc with the OTA output held at VCM by the bench, so it is the range of the input stage alone. In the channel each output swings 0.2 V either side of VCM at 400 mVpp, down to about 0.3 V, where the NMOS output stacks set the limit. The THD rows cover that swinging output at VCM 0.45, 0.50 and 0.55 V, over mismatch and at both ends of the code. THD is highest at the top code at slow, 70 C, where the tails sit near the edge of saturation at 1.7 V (doc/notes/tuning-headroom.md).

The model's THD at 400 mVpp is compared below with the transistors' at each corner's own temperature. The transistor figures at slow, 0 C and fast, 70 C are those of the thd row in the run above, and the one at tt, 27 C comes from `signoff sim signoff/ciegm.toml channel_thd --corner tt --at temp=27 --samples 0` on the same views, made before the bench's schedule was shortened to 11 periods and then split into a correcting pass and a measured run from the operating point (doc/notes/bank-ci-cost.md compares the schedules). The transistor runs read the extracted intcap as it is, and the model reads it with the top plates counted once, so the 618 Hz tone lies about 4 % further above f0 in the transistor runs.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Transistors
     - Model
     - Model against transistors
   * - tt, 27 C
     - 0.306 %
     - 0.395 %
     - +29 %
   * - slow, 0 C
     - 0.277 %
     - 0.300 %
     - +8 %
   * - fast, 70 C
     - 0.293 %
     - 0.379 %
     - +29 %

The model's THD was within 1 to 6 % of the transistors' on the cells before the NMOS mirrors were resized, with the split of the mirror lag between the two diodes of an OTA (MIRROR_SPLIT in ciegm/model.py) fitted to tone runs of those cells (doc/notes/model-thd.md). The split was not refitted to the resized mirrors, and the model now reads up to 30 % high. No row bounds the model's THD. The model solves the channel once more with the two loop OTAs (xlp and xfb) moved by plus and minus 10.86 mV, 3 sigma of the ota_f0 offset of the earlier cells (the resized ota_f0 gives 10.24 mV), in every combination of signs, and its worst THD at 400 mVpp is 0.44 % at tt, 0.34 % at slow and 0.43 % at fast. The model's centre frequency lies within 0.024 % and its Q within 0.1 % of the transistors' at every corner, and its noise within 2 % of channel_noise at slow, 0 C and fast, 70 C. At the nominal code the transistors' centre frequency moves by −19 % and +21 % over the corners, with temperature and with the capacitor corner. Section 6 gives what the trim holds.


4 Typical curves
================

The curves below come from one run of `make curves` (sweeps/curves.py), with the extracted netlists of ota, ota_f0, bias, buffer and intcap, at VCM 0.50 V and the nominal code, each corner at its own temperature. The extracted intcap is read as it is, so f0 sits about 4 % below its value with the MIM top plates counted once. doc/curves.md lists the commands of that run and the figures read from each curve.

.. image:: curves/ac_response.png
   :width: 80 %

Figure 1 gives the channel's gain at tt, slow and fast (channel_ac). The centre frequency is 593.3, 556.6 and 617.8 Hz, with a Q of 1.410, 1.366 and 1.466.

.. image:: curves/ota_gm.png
   :width: 80 %

Figure 2 gives the Gm of ota against its differential input at the same corners (ota_dc, output held at VCM). Gm at zero input is 81.8, 85.7 and 75.8 nS, and within ±0.45 V the curve peaks 6.2 to 6.7 % above that value before it falls (numerical derivative of the same records).

.. image:: curves/thd_level.png
   :width: 80 %

Figure 3 gives THD at 618 Hz against the output level at tt, for the transistor channel (channel_thd_level) and for the model. THD stays below 0.52 % up to 702 mVpp on the transistors, and the model reaches 2 % at 760 mVpp (section 3). The model reads about 30 % above the transistors over the sweep (section 3 gives why).

.. image:: curves/noise_density.png
   :width: 80 %

Figure 4 gives the output noise density at tt from .noise and from the model, 4178 and 4275 nV/√Hz at 618 Hz.

.. image:: curves/f0_iref.png
   :width: 80 %

Figure 5 gives the centre frequency against IREF at tt and the nominal code (channel_iref). It rises from 387.9 Hz at 50 nA to 889.3 Hz at 200 nA, a factor of 2.29 for a factor of 4 in current, because the input pairs move toward strong inversion.

5 Layout
========

Every block of the channel is drawn by one of two klayout.db scripts. layout/core.py draws the two OTAs, the bias bank and the buffer from the same description that types out their netlists (circuits/core_gen.py), and the integrating capacitor to the sizes of its netlist. layout/channel.py places the eight cells and wires them into the channel macro. Each leaf passes the kit's KLayout DRC deck and Magic's full rules and matches its schematic in netgen in its own `signoff run` (signoff/ota.toml, ota_f0.toml, bias.toml, buffer.toml and intcap.toml), and so does the macro in signoff/channel.toml, whose extraction covers every block and the wiring between them. The sizes and areas below are those that the layout scripts print and signoff reports.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Cell
     - Size
     - Area
   * - ota
     - 163.4 × 158.0 um
     - 25 815 um²
   * - ota_f0
     - 168.2 × 163.0 um
     - 27 415 um²
   * - bias
     - 183.7 × 193.1 um
     - 35 467 um²
   * - buffer
     - 156.8 × 31.6 um
     - 4 960 um²
   * - intcap
     - 156.9 × 117.7 um
     - 18 472 um²
   * - channel (the macro)
     - 381.3 × 652.8 um
     - 248 893 um²

The input and diffusor units of each OTA form one common-centroid column in a shared n-well. The NMOS mirror stacks (mda, mdb, mnc, mno) form a common-centroid array in which all four share one centroid, with a dummy row toward the n-well and another along the far edge, and the PMOS diode and output (mpd, mpo) share the centroid of a second array. Every mirror pair has its halves' centroids within 0.01 um, and no NMOS mirror unit lies closer than 8.80 um to the n-well edge. The README gives the table of each pair. Tails have dummy rows at both ends, every row has end dummies, and each cell has n-tap and p-tap rings with a tap bar under every row.

The buffer's current source is one tail unit between dummy rows in the n-well at VDD. The lvt follower sits below it in an n-well island of its own, ringed by an n-tap on OUT and no wider than the follower needs (doc/notes/follower-well.md). The integrating capacitor is 15 MIM units of 30.58 um in three rows of five on one met3 bottom plate, with their met4 top plates strapped together, and its nine res_high_po segments (w = 0.35, l = 47 um) run in a serpentine below them over a p-tap bar for their body. The last segment rises in a via stack to the top plates, 3 um clear of the bottom plate.

The bias bank draws its diode as one column of strips between dummy rows, each strip a tail unit's width and segment with 9 segments in series. The base units and the trim units lie symmetric about the middle row and share one centroid, 1.71 um from the n-well edge, and the switches and pull-downs of the five bits form one row each. Narrower strips were tried first and carried a third more current per W/L than the tail unit, which moved the tail current by a quarter (doc/notes/trim-strip-width.md).

In the macro the four OTAs sit in two columns, with a channel of met3 trunks on either side and one between them. The left column is mirrored, so every OTA output faces the middle channel, which carries BP and LP. C2 and C1 sit above the columns as mirror images about the middle channel, and the bias bank and the buffer below them. Trunks of one net in different channels are joined by met4 bars in the gaps between the rows. IN and OUT take the outer trunks of the outer channels, every port leaves at the bottom edge on met3, and BP and LP are labelled on their trunks for probing. On the first drawn macro the wiring added 102.6 fF at BP and 64.7 fF at LP, about 0.3 % of the node capacitance, and on the present one f0 at tt, 0 C is 0.31 % lower on the extracted macro than on the extracted leaves (doc/notes/wire-loads.md). The macro takes 35 % more area than its leaves, most of it in the trunks, and the bias bank, which grew with the trim, leaves a bare area beside the buffer. The pictures below are made by layout/picture.py (`make picture`), the macro first and then one ota.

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
     - 497.8
     - 498.4, 502.6
     - 504.8
     - mV
   * - IREF pin voltage, 100 nA sunk
     - 397
     - 542
     - 708
     - mV
   * - Load of IN at 618 Hz, capacitance
     - 954
     - 957
     - 965
     - fF
   * - Load of VCM at 618 Hz, capacitance
     - 2566
     - 3356
     - 3979
     - fF
   * - Power-up, supply ramp to within 1 dB of the final gain
     - 2.79
     - 4.24
     - 4.78
     - ms
   * - Supply rejection at 618 Hz, signal gain over VDD gain
     - 24.5
     - 25.3
     - 25.9
     - dB

OUT sits 117 mV above BP at fast, 70 C and 436 mV above it at slow, 0 C, so the next stage must accept 0.61 to 0.94 V. The IREF sink must stay in saturation down to 0.40 V. IN, VCM and the code lines reach MOS gates only, and the kit's models carry no gate current, so their DC load is the gate leakage of the silicon, which was not simulated. The VCM pin carries the inputs of four OTAs whose other inputs move with BP and LP, so its current is not in quadrature with its voltage, and it returns a conductance of −4.2 to −6.6 nS to its source at 618 Hz.

The supply rejection is about 25 dB in the pass band, short of the project's own row of 40 dB, because supply ripple enters the biquad itself and not only the buffer. The tone reaches BP and LP through the gate-to-well capacitance of the input pairs, whose n-well sits on VDD, and through the output conductance of the PMOS output mirror and of mnc. Three attempts at the output conductance alone gained less than 0.5 dB on the schematic. A fix needs the wells of the input pairs on their sources and a cascode of mnc, which costs the headroom that the top code needs at slow, 70 C (doc/notes/supply-rejection.md). The row stands in signoff/pending with its best figure. Until then the supply of an always-on channel beside a radio needs its own filtering.

The centre frequency follows the MIM capacitance and the Gm of the OTAs. At the nominal code the capacitor corners alone move it by about ±12 % (C1 is 31.9 pF at the high corner and 25.2 pF at the low one, from the model bench), and temperature moves it from 632.8 Hz at 0 C to 543.2 Hz at 70 C at tt. The host holds a five-bit code that scales every tail current by 9/(52 − code) against IREF. The trim bench (benches/trim.py) finds the code nearest 618 Hz at a corner by bisection on the channel's AC response, with the MIM top plates counted once, and the table gives its result at every corner and temperature in the CI run of section 3.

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
     - 616.94
     - −0.17 %
     - 1.424
     - −0.18
     - 1.53 %, 1.57 %
   * - tt, 70 C
     - 22
     - 618.07
     - +0.01 %
     - 1.412
     - −0.28
     - 1.94 %, 2.00 %
   * - slow, 0 C
     - 21
     - 620.66
     - +0.43 %
     - 1.358
     - −0.61
     - 1.99 %, 2.08 %
   * - slow, 70 C
     - 28
     - 623.52
     - +0.89 %
     - 1.348
     - −0.70
     - 2.75 %, 2.99 %
   * - fast, 0 C
     - 3
     - 614.56
     - −0.56 %
     - 1.500
     - +0.29
     - 1.24 %, 1.25 %
   * - fast, 70 C
     - 14
     - 614.71
     - −0.53 %
     - 1.486
     - +0.17
     - 1.57 %, 1.60 %

The codes span 3 to 28, which leaves three codes beyond each extreme for the spread of a channel. The steps grow with the code, and the largest seen is 2.99 % at slow, 70 C between codes 28 and 29. The code moves Q and the centre gain, because the phase advance of intcap's resistor grows with f0 while the mirror lag does not: at the top code at slow, 70 C Q is 1.327 and the centre gain −0.83 dB, and at the bottom code at fast, 0 C they are 1.494 and +0.26 dB, each inside 1.31 to 1.51 and ±1 dB. THD at 400 mVpp stays at or below 1.74 % at the top code and 0.30 % at the bottom code with VCM at 0.45 to 0.55 V. At slow, 70 C, 1.7 V and VCM 0.45 V f0 still rises by 5.45 % from 1.65 to 1.8 times the nominal tail current, with a centre gain of −0.89 dB at 1.8 times (channel_headroom), because the NMOS mirrors run at IC 2.3 (doc/notes/tuning-headroom.md). At fixed code 17, `make integration` finds that 151.1 nA of IREF brings f0 to 618 Hz at slow, 70 C and 77.6 nA at fast, 0 C (doc/integration.md, section 7). The tuning loop itself, a replica biquad or a reference tone that sets the code, is not part of this IP.

The channel is ch0 of a bank of three, whose lower channels (218.5 to 437.5 Hz and 109.3 to 218.8 Hz) share its bias bank and trim code. Section 8 gives the bank.

7 Limits
========

Every locked row of the specification is met at every corner in the runs of section 3, including both stretch rows (Gm within 10 % over 600 mVpp, worst 668.4 mVpp at slow, 0 C, and the model dynamic range of at least 55 dB, worst 66.9 dB at fast). The three rows at tt that depend on C read the extracted capacitors with the MIM top plates counted twice and are met 1 % inside their lower limits (593.3 Hz against 587.1 Hz), and with the plates counted once they give 616.6, 436.4 and 870.9 Hz. The project's own rows of THD with VCM 50 mV off its nominal, over 10 mismatch samples and at both ends of the code, the trim rows, the headroom rows and the supply current at the top code are met. The own row of supply rejection (at least 40 dB) is missed, at 24.5 dB, and stands in signoff/pending, which CI prints on every run.

The following are outside this IP as built: the layout of the lower channels of section 8, the tuning loop, and a supply rejection of 40 dB.

8 Bank of three channels
========================

The channel is ch0 of a bank of three channels an octave apart (circuits/bank.spice): ch0 at 618 Hz, ch1 at 309 Hz and ch2 at 154.5 Hz. They share IN, VCM, IREF, the trim code and one bias bank, and each drives its own output (OUT0, OUT1, OUT2) into 1 pF through ch0's buffer. The tails, input pairs and diffusors of ch1 and ch2 have 2 and 4 times ch0's series segments at the same width on the same VBP, so they carry 1/2 and 1/4 of ch0's current at the same inversion coefficient, and one code scales every channel alike. Their NMOS mirrors have twice ch0's segments, for the offset, and each has a capacitor of its own at BP and at LP, sized for the larger pins of its input devices, with a series resistor sized from its own mirror lag (ciegm/cells.py, doc/notes/bank-pin-capacitance.md, doc/notes/bank-offset.md). The lower channels are not drawn yet, so their figures are those of the schematics with estimated wire loads, beside ch0's extracted leaves.

.. image:: curves/bank_response.png
   :width: 80 %

Figure 6 gives the gain from IN to each output at tt, 27 C and the nominal code (`make bank`, which `make curves` runs too, doc/bank.md). The same run gives the figures below.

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
     - 593.28
     - 419.13
     - 839.75
     - 1.410
     - −0.27
   * - ch1, schematic
     - 308.20
     - 217.99
     - 435.69
     - 1.416
     - −0.04
   * - ch2, schematic
     - 153.57
     - 108.57
     - 217.22
     - 1.413
     - −0.04

ch0's extracted intcap counts the MIM top plates twice, which puts its centre 4 % low (616.6 Hz counted once), and the lower channels' capacitors are schematics.

The table below gives the worst figure of each own row of signoff/bank.toml over the corners, each at 0 and 70 C where the row asks for temperature, from the CI run of section 3.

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
     - 308.20
     - 154.5 Hz within 5 %
     - 153.56
     - Hz
   * - Centre frequency, every corner, untuned
     - 216.3 to 401.7
     - 248.2 to 374.0
     - 108.1 to 200.8
     - 125.0 to 184.1
     - Hz
   * - Lower −3 dB edge, tt
     - 207.6 to 229.4
     - 218.0
     - 103.8 to 114.8
     - 108.5
     - Hz
   * - Upper −3 dB edge, tt
     - 415.6 to 459.4
     - 435.7
     - 207.9 to 229.7
     - 217.3
     - Hz
   * - Centre gain, every corner
     - −1 to 1
     - +0.54
     - −1 to 1
     - −0.40
     - dB
   * - THD at the centre, 400 mVpp out
     - at most 2
     - 0.82
     - at most 2
     - 0.96
     - %
   * - THD, VCM 0.45 and 0.55 V
     - at most 2
     - 0.82
     - at most 2
     - 1.00
     - %
   * - Output noise, 50 to 625 Hz and 25 to 312.5 Hz
     - at most 400
     - 119.4
     - at most 400
     - 125.0
     - uVrms
   * - ota offset, 3 sigma of 30 samples
     - ±15
     - 8.34
     - ±15
     - 11.59
     - mV
   * - ota_f0 offset, 3 sigma of 30 samples
     - ±15
     - 8.47
     - ±15
     - −10.93
     - mV
   * - Phase margin, least of both OTAs
     - at least 60
     - 88.1
     - at least 60
     - 88.2
     - deg
   * - Centre at ch0's tuned code
     - ±3
     - −0.82 to +1.26
     - ±3
     - −2.03 to +1.93
     - %
   * - Model centre frequency error, tt
     - at most 3
     - 0.33
     - at most 3
     - 0.62
     - %

With the code that the trim search picks for ch0 (benches/bank_trim.py, ch0's MIM top plates counted once), the centres of the three channels are as follows in the same CI run.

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
     - 3
     - 614.56 (−0.56 %)
     - 307.05 (−0.63 %)
     - 152.27 (−1.44 %)
     - 2.0015
     - 2.0165
     - +0.29, +0.82, +0.62
   * - fast, 70 C
     - 14
     - 614.70 (−0.53 %)
     - 306.47 (−0.82 %)
     - 151.36 (−2.03 %)
     - 2.0057
     - 2.0248
     - +0.17, +0.63, +0.43
   * - slow, 0 C
     - 21
     - 620.68 (+0.43 %)
     - 310.84 (+0.60 %)
     - 156.36 (+1.21 %)
     - 1.9968
     - 1.9880
     - −0.61, −0.70, −0.54
   * - slow, 70 C
     - 28
     - 623.57 (+0.90 %)
     - 312.90 (+1.26 %)
     - 157.49 (+1.93 %)
     - 1.9929
     - 1.9868
     - −0.70, −0.85, −0.69
   * - tt, 0 C
     - 13
     - 616.94 (−0.17 %)
     - 308.71 (−0.09 %)
     - 154.07 (−0.28 %)
     - 1.9984
     - 2.0037
     - −0.17, +0.03, +0.03
   * - tt, 70 C
     - 22
     - 618.06 (+0.01 %)
     - 308.70 (−0.10 %)
     - 153.64 (−0.56 %)
     - 2.0021
     - 2.0092
     - −0.28, −0.15, −0.14

The three channels draw 0.835 uA together at tt, 1.8 V, the reference current excluded: ch0 0.458 uA, ch1 0.242 uA and ch2 0.135 uA, each with its buffer (bank_idd). At 618 Hz the three input OTAs load IN with 6.85 pF beside 0.72 nS (bank_ac). A tone at one channel's centre, set for 400 mVpp at that channel's output, reaches the other two outputs within 0.05 dB of what their own small-signal gain gives, and its own output 0.06 to 0.15 dB above its small-signal share (doc/bank.md, section 3, tt, 27 C).

ch0's macro takes 0.249 mm². The lower channels are not drawn, and their area is estimated at about 0.34 and 0.45 mm² from the gate area of their OTAs (5 384 and 5 140 um² in ch1, 7 560 and 7 316 um² in ch2, from ciegm/cells.py) at the density of the drawn ota and ota_f0 (2 794 and 2 657 um² of gate in 25 815 and 27 415 um²), with intcap and the buffer at ch0's size and the 35 % that ch0's macro adds to its leaves. The bank would so take about 1.0 mm², more where the lower channels' longer series resistors do not fit under their capacitors.
