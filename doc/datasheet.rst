=====================================
ciegm band-pass channel, datasheet
=====================================

1 Description
=============

ciegm is a nanowatt Gm-C band-pass channel for an always-on acoustic front end on the SKY130 1.8 V devices. It centres at 618 Hz with a quality factor of 1.4, passes 437 to 875 Hz with unity gain at the centre and draws 0.44 uA from a 1.8 V supply, the reference current excluded. The filter is a two-integrator biquad of four Krummenacher linearized OTAs, whose pfet_01v8_lvt input pairs have their sources joined by a diffusor pair, one diffusor gated by each input. This keeps Gm within 10 % over at least 652 mVpp of differential input at every corner. The OTAs and the bias bank are drawn and the channel is signed off with their extracted netlists. The output buffer, a PMOS source follower, is not drawn and is simulated as its schematic.

The block diagram below shows the channel subcircuit (circuits/channel.spice).

.. code-block:: text

    IN ──►[ota    xin  + IN  − VCM]──┐
                                      ├─ BP ─┬─ intcap (R1, C1) ─ VSS
          [ota    xq   + VCM − BP ]──┤      ├──►[ota_f0 xlp + BP − VCM]── LP ─┬─ intcap (R2, C2) ─ VSS
          [ota_f0 xfb  + VCM − LP ]──┘      │                                 │
                    ▲                        └──►[buffer]──► OUT (1 pF)        │
                    └──────────────────────────────────────────────────────────┘
    IREF ◄── bias (4 tail units) ── VBP ──► every tail and the buffer source

With C1 = C2 = C, the centre frequency is f0 = Gm_f0/(2πC), Q = Gm_f0/Gm = 1.4 and the centre gain is Gm_xin/Gm_xq = 1. Each intcap is 15 cap_mim_m3_1 units (28.3 pF) in series with 340 kOhm of res_high_po, whose phase advance cancels the lag of the OTA output mirrors (13 us).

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
     - analog ground of the preceding stage, 0.45 V, driven through 10 kOhm in every testbench
   * - IREF
     - bias
     - reference current of 100 nA, sunk from this pin by the host; the pin is also the bias line VBP
   * - OUT
     - output
     - band-pass output, about 0.29 V above BP, for a load of 1 pF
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
   * - Analog ground VCM
     - 0.45
     - 0.45
     - 0.55
     - V
   * - Load at OUT
     -
     - 1
     -
     - pF

The VCM range is the span over which every row that binds at all corners (centre frequency, centre gain, Gm linear range, THD and its output level) was met at the slow and fast corners at 0 and 70 C. `make vcm` (sweeps/vcm_range.py) stepped VCM to 0.35, 0.40, 0.50 and 0.55 V with the extracted cells, and doc/vcm_range.md records each run. The rows hold at 0.45, 0.50 and 0.55 V. At 0.40 V the THD row fails (4.28 % at fast, 70 C), because the trough of BP then reaches the compliance of the OTA output stages. The nominal 0.45 V therefore sits at the lower edge of the window. At 0.50 V the worst THD falls to 0.59 % and the worst linear range is 629.7 mVpp, so a preceding stage that can set 0.50 V gains margin on both sides.

3 Electrical characteristics
============================

The table gives the least, typical and greatest value of each figure over the corners. Unless its source column says otherwise, a figure comes from one `signoff run signoff/ciegm.toml` with the extracted netlists of ota, ota_f0 and bias (capacitance only) and the schematic of the buffer, at the corners of section 2. Typical is tt at 27 C, or the two tt values at 0 and 70 C where the row runs at those temperatures only. Model figures come from the model bench of the same run, which takes its parameters from block simulations at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 16 12 8 22

   * - Figure
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Centre frequency f0, IREF 100 nA
     - 489.7
     - 611.1
     - 744.5
     - Hz
     - extracted, slow 70 C and fast 0 C
   * - Lower −3 dB edge
     - 345.6
     - 433.4
     - 531.8
     - Hz
     - extracted
   * - Upper −3 dB edge
     - 694.0
     - 861.5
     - 1042.0
     - Hz
     - extracted
   * - Quality factor
     - 1.393
     - 1.428
     - 1.471
     -
     - extracted
   * - Centre gain, small signal
     - −0.39
     - −0.18
     - +0.06
     - dB
     - extracted
   * - Gain at 618 Hz, 100 mVpp, after power-up from 0 V
     -
     - −0.19
     -
     - dB
     - extracted, tt only
   * - OTA Gm at zero input (ota)
     - 72.4
     - 86.4, 73.9
     - 87.5
     - nS
     - extracted, ota_dc
   * - Gm within 10 %, differential input
     - 652.0
     - 835.1, 740.6
     - 835.1
     - mVpp
     - extracted, ota_dc
   * - THD at 618 Hz, 400 mVpp out
     - 0.19
     - 0.30, 1.07
     - 1.11
     - %
     - extracted
   * - Output noise, 100 to 1250 Hz
     - 80.9
     - 84.4, 97.7
     - 103.0
     - uVrms
     - extracted, .noise
   * - OTA offset, mean ± 3 sigma of 30 samples
     - −9.3
     - 0.0
     - +9.3
     - mV
     - extracted ota, tt
   * - Supply current, IREF excluded
     -
     - 0.445
     -
     - uA
     - extracted, tt only
   * - OTA phase margin as a follower
     - 89.2
     - 89.6 to 90.0
     - 90.4
     - deg
     - extracted, ota_loop
   * - Model f0
     - 570.1
     - 611.0
     - 638.0
     - Hz
     - model, slow, tt, fast
   * - Model f0 error against the transistors
     - 0.010
     - 0.020
     - 0.029
     - %
     - model
   * - Model THD at 400 mVpp out
     - 0.35
     - 0.47
     - 1.16
     - %
     - model
   * - Model output level at 2 % THD
     - 431.6
     - 482.1
     - 514.4
     - mVpp
     - model
   * - Model output noise, 100 to 1250 Hz
     - 81.0
     - 89.9
     - 103.0
     - uVrms
     - model
   * - Model dynamic range, 2 % THD to noise
     - 63.4
     - 65.6
     - 67.0
     - dB
     - model

The model's slow and fast corners are at their nominal temperatures of 0 and 70 C, where its noise agrees with the transistors' .noise within 0.01 uVrms and its Q within 0.1 %. Its THD at 400 mVpp lies 0.05 to 0.16 points above the transistors' at those corners. The centre frequency moves by −20 % and +22 % over the corners at fixed IREF, with temperature and with the capacitor corner, and section 6 gives the tuning that holds it.

4 Typical curves
================

The curves below come from one run of `make curves` (sweeps/curves.py), with the extracted netlists of ota, ota_f0 and bias and the schematic of the buffer, each corner at its own temperature. doc/curves.md lists the commands of that run and the figures read from each curve.

.. image:: curves/ac_response.png
   :width: 80 %

Figure 1 gives the channel's gain at tt, slow and fast (channel_ac). The centre frequency is 611.1, 570.1 and 638.2 Hz, with a Q of 1.428, 1.393 and 1.471.

.. image:: curves/ota_gm.png
   :width: 80 %

Figure 2 gives the Gm of ota against its differential input at the same corners (ota_dc, output held at 0.45 V). Gm at zero input is 80.9, 84.5 and 74.9 nS, and the curve rises by at most 6.3 % before it falls.

.. image:: curves/thd_level.png
   :width: 80 %

Figure 3 gives THD at 618 Hz against the output level at tt, for the transistor channel (channel_thd_level) and for the model. THD reaches 2 % at 493 mVpp on the transistors and at 484 mVpp in the model. In the model the rise above about 450 mVpp comes from the output stages of the OTAs, whose current departs from its saturated value as BP falls below about 0.25 V, which the model takes from its output-swing sweep.

.. image:: curves/noise_density.png
   :width: 80 %

Figure 4 gives the output noise density at tt from .noise and from the model, 3.8 uV/√Hz at 618 Hz on both.

.. image:: curves/f0_iref.png
   :width: 80 %

Figure 5 gives the centre frequency against IREF at tt (channel_iref). It rises from 399.9 Hz at 50 nA to 866.1 Hz at 200 nA, close to f0 ∝ IREF^0.6 about the nominal 100 nA, because the input pairs move toward strong inversion.

5 Layout
========

The two OTAs and the bias bank are drawn by layout/core.py from the same description that types out their netlists (circuits/core_gen.py). Each cell passes the kit's KLayout DRC deck and Magic's full rules and matches its schematic in netgen, in its own `signoff run` of signoff/ota.toml, signoff/ota_f0.toml and signoff/bias.toml. The areas are those that signoff reports.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Cell
     - Size
     - Area
   * - ota
     - 168.8 × 145.0 um
     - 24 486 um²
   * - ota_f0
     - 168.8 × 145.0 um
     - 24 486 um²
   * - bias
     - 155.6 × 35.8 um
     - 5 570 um²

The input and diffusor units of each OTA form one common-centroid column in a shared n-well. Tails and bias diodes have dummy rows at both ends, every mirror row has end dummies, and each cell has n-tap and p-tap rings with a tap bar under every row. The two integrating capacitors (15 MIM units of 30.6 × 30.6 um each, about 14 000 um² a capacitor) and the buffer are not drawn. The picture below is made by layout/picture.py (`make picture`).

.. image:: layout_ota.png
   :width: 60 %

6 Use
=====

The channel needs VCM from a low-impedance source shared with the preceding stage, and a reference current of 100 nA into IREF. The output follower sits about 0.29 V above BP and is meant to drive the gate load of the next stage, up to 1 pF.

The lower channels of a filter bank (219 to 437 Hz and 109 to 219 Hz) are planned to reuse the biquad with the same capacitors and to divide the output current of every OTA by 2 and by 4 in its output mirrors, so that the input stage keeps its tail current and its linear range. The mirrors are series stacks of equal segments, and the output current of a stack goes as the inverse of its segment count, so halving the current takes twice as many output segments in series as the diode, not fewer. For the PMOS output mirror that is 14 segments against the diode's 7 in ota, and 10 against 7 in ota_f0, whose 7:5 ratio carries Q. These channels are not built, and no figure has been run for them.

The centre frequency follows the MIM capacitance and the Gm of the OTAs. At fixed IREF the capacitor corners alone move it by about ±12 % (C1 is 31.8 pF at the high corner and 25.1 pF at the low one, from the model bench), and temperature moves it from 652.2 Hz at 0 C to 559.0 Hz at 70 C at tt. IREF tunes it with the law of figure 5: 75 nA lowers f0 by 16 % and 125 nA raises it by 14 %, so a trim of IREF between about 75 and 125 nA holds f0 at 618 Hz against the capacitor spread. Q and the centre gain are ratios of Gm, and over that range Q moves by 1.4 % and the centre gain by 0.13 dB. The tuning loop itself (a replica biquad or a reference tone) is not part of this IP.

7 Limits
========

Every row of the specification is met at every corner in the runs of section 3, including both stretch rows (Gm within 10 % over 600 mVpp, worst 652.0 mVpp at slow, 0 C, and the model dynamic range of at least 55 dB, worst 63.4 dB at fast). signoff/pending, which CI prints on every run, holds no unmet row.

The following are outside this IP as built: the layout of the buffer and of the two integrating capacitors, which are simulated as their schematics, the lower channels of section 6 and the tuning loop.
