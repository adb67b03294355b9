# ciegm

ciegm is a bank of three nanowatt Gm-C band-pass channels, an octave apart, for an always-on acoustic front end on SKY130 1.8 V devices. ch0 centres at 618 Hz and passes 437 to 875 Hz, ch1 at 309 Hz (218.5 to 437.5 Hz) and ch2 at 154.5 Hz (109.3 to 218.8 Hz), each with unity gain at its centre. The three channels share IN, VCM, IREF, one bias bank and its five-bit trim code, run from a 1.7 to 1.9 V supply and draw 0.835 uA together at 1.8 V, the reference current excluded. Every OTA is a Krummenacher linearized OTA with a pfet_01v8_lvt input pair whose sources are joined by a diffusor pair, one diffusor gated by each input. The trim code scales every tail current of the bank from 0.67 to 1.67 times its nominal value, and the code that the search picks for ch0 puts every channel within 2.1 % of its centre at every corner and temperature (section 1, from the CI run, with ch0's cells extracted and the lower channels' as schematics). The analog ground VCM sits at 0.50 V.

ch0 is the channel of the specification. It is drawn as one macro of 381.3 × 652.8 um (0.249 mm²) and signed off on its extraction against the locked rows (sections 2 to 5). ch1 and ch2 divide the reference current by the segment count of their tails and hold ch0's rows at their own frequencies as the project's own rows in signoff/bank.toml. They are not drawn yet, so they are simulated as schematics with estimated wire loads, beside ch0's extracted cells.

## 1 The bank

The bank subcircuit (circuits/bank.spice) is one bias bank and three biquads, each with its own output buffer.

```
 IREF ◄── bias (21 LSB base + 5-bit trim) ── VBP ──┬──────────────────┬──────────────────┐
             ▲                                     │                  │                  │
 trim0..trim4                                      ▼                  ▼                  ▼
                              ch0: biquad           ch1: biquad_ch1    ch2: biquad_ch2
 IN ──┬──────────────────────► ota, ota_f0         ota_ch1, ...       ota_ch2, ...
      │                        tails 9/35 IREF     tails 1/2 of ch0   tails 1/4 of ch0
      ├──────────────────────────────────────────► (309 Hz)           │
      └─────────────────────────────────────────────────────────────► (154.5 Hz)
 VCM ──► every biquad          │ BP0               │ BP1              │ BP2
                               ▼                   ▼                  ▼
                           [buffer] ──► OUT0    [buffer] ──► OUT1   [buffer] ──► OUT2   (1 pF each)
```

The one diode of the bias bank sets VBP for every tail. The tails, input pairs and diffusors of ch1 and ch2 have 2 and 4 times the series segments of ch0's at the same width, so from the same VBP they carry 1/2 and 1/4 of ch0's current at the same inversion coefficient, and their Gm, linear range and diffusor ratio follow ch0's. The trim code therefore scales all three channels alike. The output mirrors keep ch0's sizes, except ch2's NMOS mirrors, which take twice ch0's segments for the offset (doc/notes/bank-offset.md). The larger input devices add their gate capacitance at BP and LP, so each lower channel has a capacitor of its own at each node, with smaller MIM units than ch0's and smaller at BP, which carries two OTA inputs, than at LP, and a series res_high_po sized from its own mirror lag (doc/notes/bank-pin-capacitance.md). Every channel has ch0's output buffer.

The table below gives the sizes that differ between the channels (ciegm/cells.py).

| Item | ch0 | ch1 | ch2 |
|------|-----|-----|-----|
| Tail, input pair, diffusors | as drawn | 2 × the segments | 4 × the segments |
| Tail current at the nominal code | 25.7 nA | 12.9 nA | 6.4 nA |
| NMOS mirrors, PMOS mirrors | as drawn | 2 × the NMOS segments, PMOS as drawn | 2 × the NMOS segments, PMOS as drawn |
| MIM at BP, at LP | 15 units of 30.58 um | 29.27 um, 30.39 um | 27.06 um, 29.43 um |
| Series res_high_po (w 0.35, l 47 um) | 9 segments | 33 segments | 54 segments |

The bank has the following ports.

| Port | Direction | Description |
|------|-----------|-------------|
| IN   | input  | signal, riding on VCM, to all three channels |
| VCM  | input  | analog ground of the preceding stage, 0.50 V (0.45 to 0.55 V) |
| IREF | bias   | reference current sunk by the host, 100 nA; also the bias line VBP |
| trim0 to trim4 | input | static trim code, trim0 the least significant bit, 1.8 V CMOS levels; nominal code 17 |
| OUT0, OUT1, OUT2 | output | band-pass outputs of ch0, ch1 and ch2, each for a 1 pF load |
| VDD  | supply | 1.7 to 1.9 V |
| VSS  | supply | ground |

The bank's rows come from one `signoff run signoff/bank.toml`, made by `.ci/run` on a clean clone, with ch0's five leaf cells extracted (capacitance only) and the lower channels' cells as schematics with estimated wire loads, at the corners of section 4, each at 0 and 70 C where the row asks for temperature, VCM 0.50 V and the nominal code 17. Each row is ch0's row with its frequencies scaled by 1/2 or 1/4, held where ch0's row is held. The table gives the worst value over those runs, and ch0's column the worst of the same row in signoff/ciegm.toml (section 4), with the extracted MIM top plates counted twice, which puts ch0's centre 4 % low at tt.

| Row | Limit, ch0 / ch1 / ch2 | ch0 | ch1 | ch2 |
|-----|------------------------|-----|-----|-----|
| Centre frequency, tt | 618 / 309 / 154.5 Hz within 5 % | 593.3 Hz (616.6 Hz counted once) | 308.20 Hz | 153.56 Hz |
| Centre frequency, every corner, untuned | within 30 % | 477.9 to 719.6 Hz | 248.2 to 374.0 Hz | 125.0 to 184.1 Hz |
| Lower −3 dB edge, tt | 437 / 218.5 / 109.3 Hz within 5 % | 419.1 Hz | 218.0 Hz | 108.5 Hz |
| Upper −3 dB edge, tt | 875 / 437.5 / 218.8 Hz within 5 % | 839.8 Hz | 435.7 Hz | 217.3 Hz |
| Centre gain, every corner | −1 to 1 dB | −0.55 dB | +0.54 dB | −0.40 dB |
| THD at the centre, 400 mVpp out | at most 2 % | 0.60 % | 0.82 % | 0.96 % |
| Output level of the THD run | 392 to 408 mVpp | 399.41 mVpp | 399.44 mVpp | 399.32 mVpp |
| THD with VCM at 0.45 and 0.55 V | at most 2 % | 0.65 % | 0.82 % | 1.00 % |
| Output noise, 100 to 1250 / 50 to 625 / 25 to 312.5 Hz | at most 400 uVrms | 114.3 uVrms | 119.4 uVrms | 125.0 uVrms |
| ota offset, 3 sigma of 30 samples | ±15 mV | −10.05 mV | 8.34 mV | 11.59 mV |
| ota_f0 offset, 3 sigma of 30 samples | ±15 mV | 12.69 mV | 8.47 mV | −10.93 mV |
| Phase margin of each OTA | at least 60 deg | 89.1 deg | 88.1 deg | 88.2 deg |
| Centre at ch0's tuned code, every corner, 0 and 70 C | ±3 % of 618 / 309 / 154.5 Hz | −0.56 to +0.89 % | −0.82 to +1.26 % | −2.03 to +1.93 % |
| Model centre frequency against the transistors | at most 3 % | 0.024 % (every corner) | 0.33 % (tt) | 0.62 % (tt) |

Every row of signoff/bank.toml is met and it ends SIGNOFF PASS. The whole bank draws 0.835 uA at tt (at most 1.5 uA), of which ch1 alone takes 0.242 uA and ch2 0.135 uA, each with its own buffer (bank_idd, which runs each lower channel again alone on a supply of its own). At 618 Hz IN carries 6.85 pF beside 0.72 nS of the three channels' input OTAs (bank_ac). The planted fault of ch2's tails at ch1's division (tests/faults/ch2_tail_division.patch) is caught by ch2's centre frequency at tt.

The bank's trim bench (benches/bank_trim.py) bisects the code for ch0 as the channel's own trim bench does, with ch0's MIM top plates counted once, and then runs the whole bank once at that code. The table gives each channel's centre at ch0's code in the same CI run, and the ratios of neighbouring centres.

| Corner | Code | ch0 (Hz) | ch1 (Hz) | ch2 (Hz) | ch0/ch1 | ch1/ch2 | Centre gains (dB) |
|--------|------|----------|----------|----------|---------|---------|-------------------|
| fast, 0 C | 3 | 614.56 (−0.56 %) | 307.05 (−0.63 %) | 152.27 (−1.44 %) | 2.0015 | 2.0165 | +0.29, +0.82, +0.62 |
| fast, 70 C | 14 | 614.70 (−0.53 %) | 306.47 (−0.82 %) | 151.36 (−2.03 %) | 2.0057 | 2.0248 | +0.17, +0.63, +0.43 |
| slow, 0 C | 21 | 620.68 (+0.43 %) | 310.84 (+0.60 %) | 156.36 (+1.21 %) | 1.9968 | 1.9880 | −0.61, −0.70, −0.54 |
| slow, 70 C | 28 | 623.57 (+0.90 %) | 312.90 (+1.26 %) | 157.49 (+1.93 %) | 1.9929 | 1.9868 | −0.70, −0.85, −0.69 |
| tt, 0 C | 13 | 616.94 (−0.17 %) | 308.71 (−0.09 %) | 154.07 (−0.28 %) | 1.9984 | 2.0037 | −0.17, +0.03, +0.03 |
| tt, 70 C | 22 | 618.06 (+0.01 %) | 308.70 (−0.10 %) | 153.64 (−0.56 %) | 2.0021 | 2.0092 | −0.28, −0.15, −0.14 |

Over the corners and temperatures the ratio of ch0's centre to ch1's stays within 1.993 to 2.006 and that of ch1's to ch2's within 1.987 to 2.025 at the tuned code.

The bank's configuration costs about 31 min of the CI run's CPU time, summed over the durations of its runs (its rows took 279 s and its fault 20 s of wall time on 8 cores), most of it the THD runs of the lower channels at every corner and VCM (18 min), the trim search (4 min), the AC runs of the whole bank (3 min) and the 30-sample offset runs (3 min). The decks solve their operating points from first guesses (benches/guess.sp). Without them ngspice fell back to gmin stepping on every run, and the bank cost about 95 min (doc/notes/bank-ci-cost.md). `make bank` runs the bank's response, its model at every corner and its crosstalk outside CI and records them in doc/bank.md.

## 2 The channel ch0

ch0, the channel of the specification, is a nanowatt Gm-C band-pass channel. It centres at 618 Hz, passes 437 to 875 Hz with unity gain at the centre and runs from a 1.7 to 1.9 V supply on SKY130 1.8 V devices and draws 0.46 uA at 1.8 V, the reference current excluded. Every OTA is a Krummenacher linearized OTA with a pfet_01v8_lvt input pair whose sources are joined by a diffusor pair, one diffusor gated by each input. The bias bank takes a static five-bit code that scales every tail current from 0.67 to 1.67 times its nominal value, and a search over that code tunes the centre frequency to within 0.9 % of 618 Hz at every corner and temperature. The analog ground VCM sits at 0.50 V, in the middle of the window over which the distortion rows are held.

Every block is drawn. The channel is one macro of 381.3 × 652.8 um (0.249 mm²), printed by `python3 -m layout.channel`, with its ports labelled on the top cell. Its extraction, every block and the wiring between them, holds the centre frequency at the nominal code over every corner in signoff/channel.toml, from 476.6 Hz (slow, 70 C) to 717.1 Hz (fast, 0 C) against 432.6 to 803.4 Hz. At tt, 27 C the channel's rows on the extracted cells give f0 593.3 Hz, a band of 419.1 to 839.8 Hz and 0.458 uA. With the MIM top plates counted once (section 4 gives why Magic's extraction counts them twice) f0 is 616.6 Hz and the band 436.4 to 870.9 Hz. The picture shows the macro (`make picture`): the four OTAs in two columns around the middle channel that carries BP and LP, the two integrating capacitors above, and the bias bank and the buffer below.

![The channel macro](doc/layout_channel.png)

The channel is a two-integrator OTA-C biquad, a bias bank that divides the reference current by the trim code, and a PMOS source follower that drives the next stage.

```
 IN ──►[ota    xin  + IN  − VCM]──┐
                                   ├─ BP ─┬─ intcap (R1, C1) ─ VSS
       [ota    xq   + VCM − BP ]──┤      ├──►[ota_f0 xlp + BP − VCM]── LP ─┬─ intcap (R2, C2) ─ VSS
       [ota_f0 xfb  + VCM − LP ]──┘      │                                 │
                 ▲                        └──►[buffer]──► OUT (1 pF)        │
                 └──────────────────────────────────────────────────────────┘
 IREF ◄── bias (21 LSB base + 5-bit trim) ── VBP ──► every tail (9 LSB) and the buffer source
            ▲
 trim0..trim4
```

With C1 = C2 = C, f0 = Gm_f0/(2πC), Q = Gm_f0/Gm = 1.4 and the centre gain is Gm_xin/Gm_xq = 1. The loop OTAs (ota_f0) differ from ota only in their 7:5 output mirrors. Each integrating capacitor (intcap) is 15 cap_mim_m3_1 units, about 28 pF, in series with 0.43 MOhm of res_high_po (nine segments of 47 um), whose phase advance cancels the lag of the OTA mirror poles. In each OTA the two diffusors join the sources of the input pair, so Gm = gm1/(1 + S1/(4 S2)), and S1/S2 = 6 keeps Gm within 10 % over at least 668 mVpp (extracted ota, section 4).

The bias diode is a base of 21 LSB that is always on and five binary units of 1 to 16 LSB, each on while its bit is low, and every tail unit is 9 LSB. The tail current is therefore IREF · 9/(52 − code), 0.673 to 1.667 times its value at the nominal code 17 (25.7 nA at 100 nA of IREF). Each step is one LSB of the diode, 1/(52 − code) of the current, and the largest f0 step that the trim searches saw is 2.99 % (section 4).

## 3 Ports of ch0

The channel subcircuit has the following ports.

| Port | Direction | Description |
|------|-----------|-------------|
| IN   | input  | signal, riding on VCM |
| VCM  | input  | analog ground of the preceding stage, 0.50 V (0.45 to 0.55 V) |
| IREF | bias   | reference current sunk by the host, 100 nA; also the bias line VBP |
| trim0 to trim4 | input | static trim code, trim0 the least significant bit, 1.8 V CMOS levels held by the host; nominal code 17 |
| OUT  | output | band-pass output, 0.12 to 0.44 V above BP, for a 1 pF load |
| VDD  | supply | 1.7 to 1.9 V |
| VSS  | supply | ground |

A trim bit switches one diode unit off by pulling its source to VSS, so no node floats at any code. The code lines reach MOS gates only. In the drawn macro every port leaves at the bottom edge on met3 with its label. BP and LP are labelled on their trunks for probing and are not ports.

## 4 Results of ch0

The channel's figures come from one `signoff run signoff/ciegm.toml`, made by `.ci/run` on a clean clone, with the extracted netlists (capacitance only) of all five leaf cells, ota, ota_f0, bias, buffer and intcap, at the corners tt (1.8 V, 27 C), slow (ss, 1.7 V, res and cap high) and fast (ff, 1.9 V, res and cap low), each at 0 and 70 C where the row asks for temperature. The leaves are simulated without the wiring of the macro, which signoff/channel.toml adds (below). Every bench runs with VCM at 0.50 V and the nominal code 17 unless the row says otherwise. The worst value over those runs is given.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| Centre frequency, typical | 587.1 to 648.9 Hz | 593.3 Hz | tt | met |
| Centre frequency, every corner | 432.6 to 803.4 Hz | 477.9 to 719.6 Hz | slow, 70 C and fast, 0 C | met |
| Lower −3 dB edge | 415.2 to 458.9 Hz | 419.1 Hz | tt | met |
| Upper −3 dB edge | 831.3 to 918.8 Hz | 839.8 Hz | tt | met |
| Centre gain, small signal | −1 to 1 dB | −0.55 dB | slow, 0 C | met |
| Gain at 618 Hz after power-up | −1 to 1 dB | −0.33 dB | tt | met |
| Gm linear range (10 %) | at least 400 mVpp | 668.4 mVpp | slow, 0 C | met |
| Gm linear range, stretch | at least 600 mVpp | 668.4 mVpp | slow, 0 C | met |
| THD at 400 mVpp out | at most 2 % | 0.60 % | fast, 0 C | met |
| Output noise, 100 to 1250 Hz | at most 400 uVrms | 114.3 uVrms | fast, 70 C | met |
| ota offset, 3 sigma of 30 samples | ±15 mV | −10.05 mV | tt | met |
| ota_f0 offset, 3 sigma of 30 samples | ±15 mV | 12.69 mV | tt | met |
| Supply current, IREF excluded | at most 1.5 uA | 0.458 uA | tt | met |
| OTA phase margin | at least 60 deg | 89.1 deg | fast, 70 C | met |
| Model centre frequency error | at most 3 % | 0.024 % | slow | met |
| Model dynamic range, stretch | at least 55 dB | 66.9 dB | fast | met |

The extraction of the drawn intcap counts the met4 over met3 area capacitance under every MIM top plate, 1.15 pF of the 1.25 pF that it puts from the plates to VSS, although the capm layer lies between the plates on the top plate's net, so C reads 4 % high and f0 about 4 % low (doc/notes/mim-double-count.md). The nominal code centres f0 with the plates counted once, 616.6 Hz at tt, so the locked rows at tt, which read the extraction as it is, lie 1 % inside their lower limits. The command bench channel_ac_shielded runs the same deck with that term taken out of intcap (ciegm/mim.py measures the shielded area from the GDS), and the trim search and the model bench take the same netlist.

The project holds its margins with rows of its own in the same configuration. They are unlocked, and none is eased once met.

| Own row | Limit | Worst | Where | Status |
|---------|-------|-------|-------|--------|
| Centre frequency, MIM top plates counted once | 587.1 to 648.9 Hz | 616.6 Hz | tt | met |
| Lower −3 dB edge, MIM top plates counted once | 415.2 to 458.9 Hz | 436.4 Hz | tt | met |
| Upper −3 dB edge, MIM top plates counted once | 831.3 to 918.8 Hz | 870.9 Hz | tt | met |
| Output level of the THD run | 392 to 408 mVpp | 399.41 mVpp | slow, 0 C | met |
| THD with VCM at 0.45 and 0.55 V, every corner and temperature | at most 2 % | 0.65 % | slow, 0 C, 0.55 V | met |
| THD in each of 10 mismatch samples | at most 2 % | 0.69 % | fast, 0 C | met |
| Model centre frequency | 587.1 to 648.9 Hz | 616.6 Hz | tt | met |
| Tuned centre frequency against 618 Hz, every corner, 0 and 70 C | ±3 % | +0.89 % | slow, 70 C | met |
| Q at the top code (31) | 1.31 to 1.51 | 1.327 | slow, 70 C | met |
| Centre gain at the top code | −1 to 1 dB | −0.83 dB | slow, 70 C | met |
| Q at the bottom code (0) | 1.31 to 1.51 | 1.494 | fast, 0 C | met |
| Centre gain at the bottom code | −1 to 1 dB | +0.26 dB | fast, 0 C | met |
| THD at the top code, VCM 0.45 to 0.55 V | at most 2 % | 1.74 % | slow, 70 C, 0.55 V | met |
| THD at the bottom code, VCM 0.45 to 0.55 V | at most 2 % | 0.30 % | fast, 0 C, 0.55 V | met |
| Rise of f0 from 1.65 to 1.8 times the nominal tail current | at least 1 % | 5.45 % | slow, 70 C, VCM 0.45 V | met |
| Centre gain at 1.8 times the nominal tail current | −1 to 1 dB | −0.89 dB | slow, 70 C, VCM 0.45 V | met |
| Supply current at the top code | at most 1.5 uA | 0.763 uA | tt | met |
| Supply rejection at 618 Hz, IN gain over VDD gain | at least 40 dB | 24.5 dB | slow, 70 C | missed, pending |

The trim bench bisects the code on the channel's AC response at each corner and temperature, with the MIM top plates counted once, in five or six short AC runs, and reports the code nearest 618 Hz with the f0 step to its neighbours. The table gives its result in the same run.

| Corner | Code | Tuned f0 (Hz) | Error | Q | Centre gain (dB) | Step down, up |
|--------|------|---------------|-------|---|------------------|---------------|
| tt, 0 C | 13 | 616.94 | −0.17 % | 1.424 | −0.18 | 1.53 %, 1.57 % |
| tt, 70 C | 22 | 618.07 | +0.01 % | 1.412 | −0.28 | 1.94 %, 2.00 % |
| slow, 0 C | 21 | 620.66 | +0.43 % | 1.358 | −0.61 | 1.99 %, 2.08 % |
| slow, 70 C | 28 | 623.52 | +0.89 % | 1.348 | −0.70 | 2.75 %, 2.99 % |
| fast, 0 C | 3 | 614.56 | −0.56 % | 1.500 | +0.29 | 1.24 %, 1.25 % |
| fast, 70 C | 14 | 614.71 | −0.53 % | 1.486 | +0.17 | 1.57 %, 1.60 % |

The code spans 3 to 28 over the corners, which leaves three codes above the slowest corner and three below the fastest for the spread of a channel. The steps grow with the code, both because each LSB is a larger share of the current and because f0 rises faster with the current at slow, 70 C. The largest step the searches saw is 2.99 %, from code 28 to 29 at slow, 70 C. At code 31 there f0 is 663.1 Hz, 3.3 % above code 29, so the two steps above it are smaller. Steps at the other codes of that corner were not run one by one.

The headroom row runs the channel at slow, 70 C, 1.7 V with VCM at 0.45 V and IREF raised to 1.65 and 1.8 times its nominal value at the nominal code: f0 rises from 646.1 to 681.3 Hz, and Q is 1.318 and the centre gain −0.89 dB at 1.8 times. doc/notes/tuning-headroom.md gives the device that left saturation first and the resized NMOS mirrors.

The supply rejection, the ratio of the gain from IN to OUT to the gain from VDD to OUT at 618 Hz (channel_psrr), is 24.5 dB at slow, 70 C to 25.9 dB at fast, 0 C, against the own row's 40 dB. The tone enters through the gate-to-well capacitance of the input pairs and the output conductance of the PMOS output mirror and of mnc, and three recorded attempts at the output conductance alone gained less than 0.5 dB on the schematic (doc/notes/supply-rejection.md). The row stays in signoff/pending with its best figure.

The mismatch row runs at fast, 0 C, where THD is worst at the nominal VCM. This run catches the planted fault of an OTA output stack one unit short (offset −56.9 mV at 3 sigma) and the planted fault of an integrating capacitor one MIM unit short, whose build redraws intcap too (model centre frequency 659.0 Hz against at most 648.9 Hz).

The channel model (ciegm/model.py) takes the Gm(vid) curves, output swing, offsets, mirror lags, pin and node admittances and noise densities of the cells from block simulations at each corner, inside the `model` bench, and that bench runs the channel's AC response as well. Each OTA carries its two input branches, whose mirror poles follow their currents, and the input capacitance of each OTA follows its gate voltage (doc/notes/model-thd.md). In the run above its centre frequency lies within 0.024 % of the transistors' at tt, slow and fast and its Q within 0.1 %. It gives 2 % THD at 725 to 794 mVpp and a dynamic range of 66.9 to 69.9 dB. tests/test_model.py holds it to hand-solved answers, and every one of twelve deliberate bugs (`make mutations`, doc/notes/model-mutations.md) fails those tests. doc/datasheet.rst gives the channel's characteristics, the model's THD against the transistors and its THD with the loop OTAs at 3 sigma of offset.

Each drawn cell is also signed off alone, with the rows below from `signoff run` of its configuration in the same CI run. The cell named is extracted and the other cells of the bench are schematics, except in signoff/channel.toml, whose one cell is the whole macro, extracted flat with every leaf and the wiring between them.

| Configuration | Row | Limit | Worst | Status |
|---------------|-----|-------|-------|--------|
| signoff/ota.toml | offset of the drawn ota, 3 sigma of 30 samples | ±15 mV | −10.05 mV | met, SIGNOFF PASS |
| signoff/ota_f0.toml | phase margin of the drawn ota_f0 | at least 60 deg | 89.1 deg (fast, 70 C) | met, SIGNOFF PASS |
| signoff/bias.toml | centre frequency with the drawn bias bank | 587.1 to 648.9 Hz | 622.7 Hz | met, SIGNOFF PASS |
| signoff/buffer.toml | centre gain with the drawn buffer, every corner and temperature | −1 to 1 dB | −0.60 dB (slow, 0 C) | met, SIGNOFF PASS |
| signoff/intcap.toml | centre frequency with the drawn intcap, every corner and temperature | 432.6 to 803.4 Hz | 480.3 to 724.4 Hz | met, SIGNOFF PASS |
| signoff/channel.toml | centre frequency of the drawn channel, every corner and temperature | 432.6 to 803.4 Hz | 476.6 to 717.1 Hz | met, SIGNOFF PASS |

signoff/ota.toml catches a planted layout fault of units abutted across nets, and signoff/channel.toml one of two loop straps crossed in the macro, both by LVS.

The crossings of the corner ranges (slow and cold, fast and hot at 1.7 V, passives against transistors) are recorded in doc/crossings.md, for the extracted leaves and for the drawn macro, and every row that holds at every corner is met there. The integration figures (DC levels, IREF pin, pin loads, power-up, supply rejection, IREF for 618 Hz and area) are in doc/integration.md. Both were rerun on the resized and trimmed cells. `make vcm` was rerun too (doc/vcm_range.md): every binding row of its benches holds at VCM 0.45 and 0.55 V and the short benches' rows at 0.40 V, and the stretch row of 600 mVpp misses at 0.55 V (597.9 mVpp at slow, 0 C). The own rows thd_vcm_margin, thd_top_code and thd_bottom_code hold the distortion at both ends of the VCM window in every CI run. signoff/pending, which CI prints, lists the supply rejection alone.

## 5 Drawn cells

Two klayout.db scripts draw the channel. layout/core.py draws ota, ota_f0, bias and the buffer from the same description that types out their netlists (ciegm/cells.py), so a change of a size or a segment count moves both views, and it draws intcap to the sizes of its netlist. layout/channel.py places the eight cells and wires them into the channel macro. Each cell passes the kit's KLayout DRC deck and Magic's full rules with no error and matches its schematic in netgen. The sizes and areas below are those that the two scripts print and signoff reports.

| Cell | Size | Area |
|------|------|------|
| ota | 164.6 × 199.4 um | 32 828 um² |
| ota_f0 | 168.2 × 204.8 um | 34 454 um² |
| bias | 183.7 × 193.1 um | 35 467 um² |
| buffer | 156.8 × 30.2 um | 4 739 um² |
| intcap | 156.9 × 117.7 um | 18 472 um² |
| channel, the macro | 381.3 × 736.0 um | 280 646 um² |

The macro takes 33 % more than its leaves. Most of it is the trunks between the columns and rows, and the bias bank, which grew with the trim, leaves a bare area beside the buffer in the bottom row.

The buffer's current source is one tail unit between dummy rows in the n-well at VDD, and its lvt follower sits below in an n-well island of its own, ringed by an n-tap on OUT and no wider than the follower needs, which holds the well's load on OUT to 17.0 fF in its extraction (doc/notes/follower-well.md). intcap is 15 cap_mim_m3_1 units of 30.58 um in three rows of five on one met3 bottom plate, their met4 top plates strapped together, with its nine res_high_po segments (w = 0.35, l = 47 um) in a serpentine below over a p-tap bar. The last segment rises in a via stack to the top plates, 3 um clear of the bottom plate.

The bias bank draws its diode as one column of strips, each a tail unit's width and 18.15 um segment with 9 segments in series, between dummy rows. The base units and the trim units lie symmetric about the middle row, so the two groups share one centroid, and the p-channel switches and the n-channel pull-downs of the five bits form one row each. Strips at the tail's width keep the mirror ratio, because narrower strips carried a third more current per W/L (doc/notes/trim-strip-width.md).

In the macro the four OTAs stand in two columns with a channel of met3 trunks on each side and one between them. The left column is mirrored, so every OTA output faces the middle channel, which carries BP and LP alone with VCM and IREF, away from IN and OUT on the outer trunks. C2 and C1 sit above the columns as mirror images about the middle channel, and the bias bank and the buffer below. Trunks of one net in different channels are joined by met4 bars in the gaps between rows. Every port (IN, VCM, IREF, trim0 to trim4, OUT, VDD, VSS) leaves at the bottom edge on met3 with its label, and BP and LP carry labels on their trunks for probing.

The input and diffusor units of each OTA form one common-centroid column at the top of the cell (m1a m1b m1b m1a over m2b m2a m2a m2b). Each of its eight rows sits in an n-well island of its own, on s1 for m1a and m2a and on s2 for m1b and m2b, ringed by an n-tap on that net and no wider than the row. Every input unit therefore sees the same well edges, and the gates of INP and INN, with their tracks inside the islands, lie over their own side's well and none over the n-well at VDD. The islands lie 1.4 um from each other and from the n-well at VDD. A ring whose row has no strip end on its source is tied through its side to the source's track. In the extracted cells the islands put about 296 fF of well between each source and VSS.

The n-well at VDD holds the tails, one row each between dummy rows, the PMOS diode and output (mpd, mpo), which share the centroid of an array five units wide with a dummy row below it, and the PMOS cascodes (mqd, mqo) in one row between dummies at its lower edge. In ota_f0 the output units are 19.21 um long against the diode's 19.09 um, and every unit of the array is centred in a slot of the longer length. Below the n-well the NMOS cascodes (mkb, mkc) form one row between dummies, and under them the NMOS mirror stacks (mda, mdb, mnc, mno) share one centroid in an array seven units wide, with a dummy row along both of its edges. The two units of each cascode pair have the same orientation and lie symmetric about the axis of the cell. Every row of the arrays has a dummy at each end, an empty slot holds a dummy, and each cell has a p-tap ring and a tap bar under every row. doc/layout_ota.png shows the drawn ota (`make picture`), and doc/notes/mirror-placement.md gives the mirror placement that came before the arrays.

Node c, the gate of the PMOS mirrors, follows VDD, so its capacitance to VSS or to a node near VSS would carry the supply into the output. The drain of mkc lies straight under that of mqd, and c rises between them in met1 across the gap below the n-well. The rest of c lies over the n-well at VDD, and its column runs between the n-tap ring and the well's right edge, which is widened for it. OUT leaves on the left and c on the right, so their tracks never run side by side. The table below gives the capacitance of c in the extracted cells, split by the net that it faces, with the internal nodes of the PMOS stacks counted with VDD.

| Cell | c in all | To VDD | To VSS | To qd and qo | To other nets |
|------|----------|--------|--------|--------------|---------------|
| ota | 131.8 fF | 118.1 fF | 3.3 fF | 9.6 fF | 0.8 fF |
| ota_f0 | 124.4 fF | 107.1 fF | 3.7 fF | 12.8 fF | 0.8 fF |

`python3 -m layout.core` prints, for every matched pair, the distance between the centroids of its halves and the least distance of any of its units to the edge of its own n-well, or to the nearest n-well for a unit in the substrate. A centroid is the gate-area weighted mean of the units' gate centres, and the distance to the n-well is measured from the unit's diffusion. The tails and the bias strips span the width of the well, and the input units that of their islands, so their end segments lie 1.71 um from its side edges, and both units of each pair see that edge alike. The two tail units (mt1, mt2) are one row each between dummy rows, 4.95 um apart, and each cascode pair, of one unit a side, lies one slot (5.64 um) apart.

The table below gives the pairs of ota and ota_f0 as drawn.

| Pair | Centroids apart, ota | To n-well, ota | Centroids apart, ota_f0 | To n-well, ota_f0 |
|------|----------------------|----------------|-------------------------|-------------------|
| m1a/m1b | 0.00 um | 1.71 um | 0.00 um | 1.71 um |
| m2a/m2b | 0.00 um | 1.71 um | 0.00 um | 1.71 um |
| mt1/mt2 | 4.95 um | 1.71 um | 4.95 um | 1.71 um |
| mda/mdb | 0.00 um | 17.37 um | 0.00 um | 17.87 um |
| mda/mno | 0.00 um | 17.37 um | 0.00 um | 17.87 um |
| mdb/mnc | 0.00 um | 17.37 um | 0.00 um | 17.87 um |
| mkb/mkc | 5.64 um | 1.63 um | 5.64 um | 1.63 um |
| mpd/mpo | 0.00 um | 15.25 um | 0.00 um | 15.65 um |
| mqd/mqo | 5.64 um | 4.95 um | 5.64 um | 4.95 um |

In bias the base (mrba, mrbb, mrc, mrl) and the trim units (mb0 to mb4) share their centroid, 1.71 um from the n-well edge.

## 6 Use

Two commands serve on a fresh machine:

```
make          # every bench at tt, then the results table
make check    # unit tests, then signoff run on every configuration in signoff/
```

`make sizing` prints the EKV sizing of the OTA and its offset budget. `signoff sim signoff/ciegm.toml trim --corner CORNER --at temp=TEMP` runs the trim search at one corner and prints the code, the tuned f0 and its neighbours, and every deck takes the code as `--at code=N`. `signoff sim signoff/bank.toml bank_trim --corner CORNER --at temp=TEMP` does the same for the bank and prints every channel's centre at ch0's code, and the bank's other benches (bank_ac, bank_thd_ch1, bank_noise_ch2 and so on) run the same way. `python3 -m ciegm.netlists` types out the transistor cells of every channel (circuits/ota.spice, ota_f0.spice, bias.spice, buffer.spice, and the lower channels' ota_ch1, ota_f0_ch1, ota_ch2, ota_f0_ch2 and intcap_ch1_bp to intcap_ch2_lp) from the hand-written description in ciegm/cells.py, `python3 -m layout.core` draws the same cells and intcap into build/layout/, and `python3 -m layout.channel` places and wires them into build/layout/channel.gds. `make` runs all three when their scripts change. `python3 -m ciegm.mim GDS NETLIST OUTPUT` writes an extracted netlist with the met4 over met3 term under the MIM top plates taken out of intcap, as channel_ac_shielded does, and prints what it took out. `make crossings` runs the crossing corners and rewrites doc/crossings.md, `make vcm` runs the benches of the locked rows at both ends of the VCM window and the short benches beyond it and rewrites doc/vcm_range.md, `make integration` rewrites doc/integration.md, `make curves` runs the datasheet's curves and redraws doc/curves/, `make bank` runs the bank's response, its model at every corner and its crosstalk and rewrites doc/bank.md and doc/curves/bank_response.png, `make psrr` runs the supply rejection of every channel at every corner at 0 and 70 C and writes doc/psrr.md and doc/curves/supply_rejection.png, `make offsets` runs the offset deck of every OTA over 100 mismatch samples at tt and writes each one's 3 sigma to build/offsets/offsets.txt, and `make mutations` checks that each deliberate bug of the model fails its tests. These run outside CI.

## 7 Sign-off

The project needs the `signoff` command, which is installed on the project's machines and is not part of this repository. It runs the benches of each configuration in signoff/ at every corner and judges each figure against the locked rows that the configuration includes, or against its own rows. For the drawn cells it also runs DRC, LVS and extraction. Only SIGNOFF PASS, the last line of `signoff run`, means signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. `.ci/run` runs the unit tests and `signoff run` of all eight configurations. On a clean clone on this 8-core machine the last run took 16 min 17 s and 71 min 29 s of user time, within the project's budget of 30 minutes and two hours of CPU time, and on 2 cores it would come to about 36 min if the work divides evenly (not run). signoff/ciegm.toml took 270 s for its rows and 176 s for its faults, signoff/bank.toml 279 s and 20 s. A later clone of the same benches, with the THD decks' level variable renamed and without ../shared beside it, so that the lock was not compared, took 14 min 20 s and 60 min 37 s and gave every row the same figure. The last run before the first guesses of benches/guess.sp and the THD benches' present schedule took 32 min 41 s and 171 min 47 s, over the budget, on a day when the machine's speed varied by about a quarter (doc/notes/bank-ci-cost.md). It ends with SIGNOFF OPEN for signoff/ciegm.toml, whose supply rejection stands in signoff/pending, and SIGNOFF PASS for signoff/bank.toml and the six configurations of the drawn cells.

## 8 Files

The repository is laid out as follows.

| Path | Contents |
|------|----------|
| circuits/ | one SPICE subcircuit a block. Typed out by `python3 -m ciegm.netlists` from ciegm/cells.py: ota, ota_f0, bias, buffer and the lower channels' ota_ch1, ota_f0_ch1, ota_ch2, ota_f0_ch2 and their capacitors intcap_ch1_bp, intcap_ch1_lp, intcap_ch2_bp and intcap_ch2_lp. Hand-written: intcap, biquad, channel, the lower channels' biquad_ch1, biquad_ch2, channel_ch1 and channel_ch2, bank, and macro.spice, the schematic of the drawn macro, which includes ch0's blocks |
| layout/ | core.py, the klayout.db script of the drawn leaf cells; channel.py, the placement and wiring of the macro; picture.py, the layout pictures |
| benches/ | ngspice decks, one a bench, those of the bank named bank_*; code.sp drives the trim code; guess.sp and the guess_*.sp files beside it give the operating point its first guesses (tests/test_guesses.py holds them to nodes of their decks); model.py and benches/model/ make the model bench of every channel; trim.py, bank_trim.py and channel_ac_shielded.py are command benches |
| ciegm/cells.py, ciegm/netlists.py | the hand-written description of the transistor cells, which layout/core.py draws too, and the script that types it out |
| ciegm/sizing.py | EKV sizing of the linearized OTA and its offset budget |
| ciegm/measure.py | linear range, THD, gain, band-pass, bank, settling, supply-rejection and crosstalk measurements used by the benches, and the 3 sigma of mismatch samples |
| ciegm/model.py, ciegm/blocks.py | the channel model, and its parameters from the block simulations |
| ciegm/mim.py | the area of the MIM top plates that the extraction counts twice, and the intcap netlist with that term taken out |
| ciegm/trim.py, ciegm/runs.py | the trim search, and the channel and bank AC runs that the command benches make at a code of their choice |
| ciegm/sweep.py | the configuration, cell views, corners and SPICE numbers that every sweep reads |
| signoff/ | sign-off configurations of the channel, of the bank (bank.toml, own rows) and of each drawn cell, the locked limits and the pending list |
| sweeps/ | the crossing corners, the VCM steps, the integration figures, the datasheet curves, the bank's response, model and crosstalk (bank.py, doc/bank.md), the supply rejection of every channel (psrr.py) and the offsets over 100 mismatch samples (offsets.py), with their scripts |
| tests/ | unit tests, self-written cases (among them the model's deliberate bugs) and planted faults |
| doc/ | datasheet with its curves, design review, crossings, VCM range, integration figures, design notes and the layout pictures |
