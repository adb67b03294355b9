# ciegm

ciegm is a bank of three nanowatt Gm-C band-pass channels, an octave apart, for an always-on acoustic front end on SKY130 1.8 V devices. ch0 centres at 618 Hz and passes 437 to 875 Hz, ch1 at 309 Hz (218.5 to 437.5 Hz) and ch2 at 154.5 Hz (109.3 to 218.8 Hz), each with unity gain at its centre. The three channels share IN, VCM, IREF, one bias bank and its five-bit trim code, run from a 1.7 to 1.9 V supply and draw 0.833 uA together at 1.8 V, the reference current excluded. Every OTA is a Krummenacher linearized OTA with a pfet_01v8_lvt input pair whose sources are joined by a diffusor pair, one diffusor gated by each input, and each side's input device and diffusor sit in an n-well on their own source. The trim code scales every tail current of the bank from 0.67 to 1.67 times its nominal value, and the code that the search picks for ch0 puts every channel within 2.1 % of its centre at every corner and temperature (section 1, from the CI run, with ch0's cells extracted and the lower channels' as schematics). The gain from IN over the gain from VDD is at least 45.6, 45.5 and 43.4 dB at the centres of ch0, ch1 and ch2 over every corner and temperature in the same run, with ch0's leaves extracted without the macro's wiring and the reference sink alone on IREF. On the drawn macro ch0's rejection falls below its leaves' figures, at its centre and above its pass band. The analog ground VCM sits at 0.50 V.

ch0 is the channel of the specification. It is drawn as one macro of 381.3 × 733.3 um (0.280 mm²) and signed off on its extraction against the locked rows (sections 2 to 5). ch1 and ch2 divide the reference current by the segment count of their tails and hold ch0's rows at their own frequencies as the project's own rows in signoff/bank.toml. They are not drawn yet, so they are simulated as schematics with estimated wire loads, beside ch0's extracted cells.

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

The one diode of the bias bank sets VBP for every tail. The tails, input pairs and diffusors of ch1 and ch2 have 2 and 4 times the series segments of ch0's at the same width, so from the same VBP they carry 1/2 and 1/4 of ch0's current at the same inversion coefficient, and their Gm, linear range and diffusor ratio follow ch0's. The trim code therefore scales all three channels alike. The output mirrors keep ch0's sizes, except the NMOS mirrors of both lower channels and ch2's PMOS mirrors, which take twice ch0's segments for the offset (doc/notes/bank-offset.md). Every OTA of the bank has the same input wells on the sources and the same mirror cascodes as ch0's (section 2). The larger input devices add their gate capacitance at BP and LP, so each lower channel has a capacitor of its own at each node, with smaller MIM units than ch0's and smaller at BP, which carries two OTA inputs, than at LP, and a series res_high_po sized from its own mirror lag (doc/notes/bank-pin-capacitance.md). Every channel has ch0's output buffer.

The table below gives the sizes that differ between the channels (ciegm/cells.py).

| Item | ch0 | ch1 | ch2 |
|------|-----|-----|-----|
| Tail, input pair, diffusors | as drawn | 2 × the segments | 4 × the segments |
| Tail current at the nominal code | 25.7 nA | 12.9 nA | 6.4 nA |
| NMOS mirrors, PMOS mirrors | as drawn | 2 × the NMOS segments, PMOS as drawn | 2 × the NMOS and the PMOS segments |
| MIM at BP, at LP | 15 units of 31.15 um | 30.00 um, 31.14 um | 28.21 um, 30.67 um |
| Series res_high_po (w 0.35, l 47 um) | 7 segments | 27 segments | 35 segments |
| PMOS output segment of ota_f0 (7:5) | 19.21 um | 19.17 um | 19.13 um |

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
| Centre frequency, tt | 618 / 309 / 154.5 Hz within 5 % | 594.2 Hz (617.7 Hz counted once) | 309.13 Hz | 154.75 Hz |
| Centre frequency, every corner, untuned | within 30 % | 493.9 to 695.9 Hz | 256.7 to 362.5 Hz | 129.8 to 179.4 Hz |
| Lower −3 dB edge, tt | 437 / 218.5 / 109.3 Hz within 5 % | 420.5 Hz | 218.4 Hz | 109.3 Hz |
| Upper −3 dB edge, tt | 875 / 437.5 / 218.8 Hz within 5 % | 839.3 Hz | 437.4 Hz | 219.2 Hz |
| Centre gain, every corner | −1 to 1 dB | −0.37 dB | +0.52 dB | +0.53 dB |
| THD at the centre, 400 mVpp out | at most 2 % | 0.37 % | 0.52 % | 0.89 % |
| Output level of the THD run | 392 to 408 mVpp | 399.46 mVpp | 399.45 mVpp | 399.28 mVpp |
| THD with VCM at 0.45 and 0.55 V | at most 2 % | 0.61 % | 0.68 % | 0.99 % |
| Output noise, 100 to 1250 / 50 to 625 / 25 to 312.5 Hz | at most 400 uVrms | 112.2 uVrms | 117.1 uVrms | 120.9 uVrms |
| ota offset, 3 sigma of 30 samples | ±15 mV | 8.10 mV | 8.18 mV | −7.63 mV |
| ota_f0 offset, 3 sigma of 30 samples | ±15 mV | 9.32 mV | −8.92 mV | −9.29 mV |
| Phase margin of each OTA | at least 60 deg | 89.1 deg | 88.1 deg | 87.8 deg |
| Centre at ch0's tuned code, every corner, 0 and 70 C | ±3 % of 618 / 309 / 154.5 Hz | −0.20 to +1.10 % | −0.24 to +1.17 % | −1.11 to +2.01 % |
| Supply rejection at the centre, every corner, 0 and 70 C | at least 40 dB | 45.57 dB | 45.47 dB | 43.42 dB |
| Model centre frequency against the transistors | at most 3 % | 0.014 % (every corner) | 0.24 % (tt) | 0.33 % (tt) |

Every row of signoff/bank.toml is met and it ends SIGNOFF PASS. ch0's supply rejection is its own row in signoff/ciegm.toml (channel_psrr, the channel's leaves alone), and the bank's run of the same output (bank_psrr) gives 44.89 to 47.26 dB. The whole bank draws 0.833 uA at tt (at most 1.5 uA), of which ch1 alone takes 0.242 uA and ch2 0.134 uA, each with its own buffer (bank_idd, which runs each lower channel again alone on a supply of its own). At 618 Hz IN carries 5.13 pF beside 0.21 nS of the three channels' input OTAs (bank_ac). The planted fault of ch2's tails at ch1's division (tests/faults/ch2_tail_division.patch) is caught by ch2's centre frequency at tt (231.6 Hz).

The bank's trim bench (benches/bank_trim.py) bisects the code for ch0 as the channel's own trim bench does, with ch0's MIM top plates counted once, and then runs the whole bank once at that code. The table gives each channel's centre at ch0's code in the same CI run, and the ratios of neighbouring centres.

| Corner | Code | ch0 (Hz) | ch1 (Hz) | ch2 (Hz) | ch0/ch1 | ch1/ch2 | Centre gains (dB) |
|--------|------|----------|----------|----------|---------|---------|-------------------|
| fast, 0 C | 6 | 616.77 (−0.20 %) | 308.44 (−0.18 %) | 153.28 (−0.79 %) | 1.9996 | 2.0123 | +0.29, +0.74, +0.78 |
| fast, 70 C | 16 | 617.46 (−0.09 %) | 308.26 (−0.24 %) | 152.79 (−1.11 %) | 2.0031 | 2.0175 | +0.18, +0.55, +0.56 |
| slow, 0 C | 19 | 618.89 (+0.14 %) | 310.20 (+0.39 %) | 156.80 (+1.49 %) | 1.9951 | 1.9783 | −0.38, −0.47, −0.09 |
| slow, 70 C | 27 | 624.82 (+1.10 %) | 312.62 (+1.17 %) | 157.61 (+2.01 %) | 1.9987 | 1.9835 | −0.49, −0.67, −0.31 |
| tt, 0 C | 13 | 617.15 (−0.14 %) | 309.19 (+0.06 %) | 155.02 (+0.34 %) | 1.9961 | 1.9945 | −0.05, +0.12, +0.33 |
| tt, 70 C | 22 | 620.72 (+0.44 %) | 310.32 (+0.43 %) | 155.19 (+0.45 %) | 2.0003 | 1.9996 | −0.17, −0.08, +0.11 |

Over the corners and temperatures the ratio of ch0's centre to ch1's stays within 1.995 to 2.003 and that of ch1's to ch2's within 1.978 to 2.018 at the tuned code.

The bank's configuration costs about 52 min of the CI run's CPU time, summed over the durations of its runs (its rows took 381 s and its fault 38 s of wall time on 8 cores), most of it the THD runs of the lower channels at every corner and VCM (24 min), the trim search (5 min), the supply rejection (5 min), the AC runs of the whole bank (4 min) and the 30-sample offset runs (4 min). The decks solve their operating points from first guesses (benches/guess.sp), which cover the cascodes' sources too. `make bank` runs the bank's response, its model at every corner and its crosstalk outside CI and records them in doc/bank.md.

The supply reaches each output through four paths, and doc/notes/supply-rejection.md gives the share of each in every channel. The gate capacitance of the input pairs and diffusors to an n-well on VDD was the largest and grew as 1/I in the lower channels, so each side's input device and diffusor now sit in an n-well on their own source. The output conductance of mnc, whose drain follows VDD, came next, so mnc and diode b have a self-biased cascode each (mkc, mkb) on the gate of mnc, and the PMOS diode and output lvt cascodes on node c (mqd, mqo). What remains is the tails through VBP in ch0, and the capacitance of node c to VSS and the cascoded mirrors' own conductance in ch1 and ch2. `make psrr` (sweeps/psrr.py) records the rejection of every channel from 20 Hz to 20 kHz at every corner and temperature in doc/psrr.md, with the figure below, and the common-mode gain of every OTA up to 20 kHz, which the wells on the sources raise by about 3 dB. Taken as the gain from IN at the channel's centre over the gain from VDD at each frequency, the worst rejection in the pass band is 45.27, 44.29 and 42.21 dB for ch0, ch1 and ch2, and from the upper band edge to 20 kHz 46.88, 39.66 and 41.66 dB, the last two at 20 kHz (slow, 0 C). ch0's figures are those of its extracted leaves without the macro's wiring and ch1's and ch2's those of schematics in the bank, all with the reference sink alone on IREF. On the drawn macro ch0's rejection falls below these figures, in the pass band and above it, because the IREF trunk couples to BP and VCM (section 2).

![Gain from VDD to each output](doc/curves/supply_rejection.png)

Every OTA is sized for a 3 sigma offset of about 10 mV, since an estimate of 30 samples moves by about ±13 % with the draw. `make offsets` (sweeps/offsets.py) runs each OTA's offset deck over 100 mismatch samples at tt and gives the mean and 3 sigma of each, ch0's OTAs extracted and the lower channels' as schematics. The table gives its run on commit 84e315d, whose circuits are those of the CI run, each figure the one of mean ± 3 sigma farther from zero. Every OTA stays within 11.25 mV.

| OTA | ota | ota_f0 | ota_ch1 | ota_f0_ch1 | ota_ch2 | ota_f0_ch2 |
|-----|-----|--------|---------|------------|---------|------------|
| 3 sigma of 100 samples | −8.72 mV | −9.65 mV | 7.75 mV | −8.32 mV | −7.64 mV | −7.98 mV |

ch2's PMOS mirrors take twice ch0's segments, because at ch0's size they gave ota_f0_ch2 −13.03 mV and ota_ch2 −9.62 mV over 100 samples with the cascodes in place (doc/notes/bank-offset.md). ota_f0's output segments are lengthened against a systematic offset of its 7:5 PMOS mirror (doc/notes/pmos-stack-ratio.md).

## 2 The channel ch0

ch0, the channel of the specification, is a nanowatt Gm-C band-pass channel. It centres at 618 Hz, passes 437 to 875 Hz with unity gain at the centre and runs from a 1.7 to 1.9 V supply on SKY130 1.8 V devices and draws 0.46 uA at 1.8 V, the reference current excluded. Every OTA is a Krummenacher linearized OTA with a pfet_01v8_lvt input pair whose sources are joined by a diffusor pair, one diffusor gated by each input. The bias bank takes a static five-bit code that scales every tail current from 0.67 to 1.67 times its nominal value, and a search over that code tunes the centre frequency to within 1.1 % of 618 Hz at every corner and temperature. The analog ground VCM sits at 0.50 V, in the middle of the window over which the distortion rows are held.

Every block is drawn. The channel is one macro of 381.3 × 733.3 um (0.280 mm²), printed by `python3 -m layout.channel`, with its ports labelled on the top cell. Its extraction, every block and the wiring between them, holds the centre frequency at the nominal code over every corner in signoff/channel.toml, from 492.3 Hz (slow, 70 C) to 693.3 Hz (fast, 0 C) against 432.6 to 803.4 Hz. At tt, 27 C the channel's rows on the extracted cells give f0 594.2 Hz, a band of 420.5 to 839.3 Hz and 0.457 uA. With the MIM top plates counted once (section 4 gives why Magic's extraction counts them twice) f0 is 617.7 Hz and the band 438.0 to 871.1 Hz. Its supply rejection falls below the 45.6 dB of its leaves (section 4), because the IREF trunk couples to BP and VCM, about 30 fF and 80 fF in the macro's extraction (`signoff extract signoff/channel.toml channel`). The picture shows the macro (`make picture`): the four OTAs in two columns around the middle channel that carries BP and LP, the two integrating capacitors above, and the bias bank and the buffer below.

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

With C1 = C2 = C, f0 = Gm_f0/(2πC), Q = Gm_f0/Gm = 1.4 and the centre gain is Gm_xin/Gm_xq = 1. The loop OTAs (ota_f0) differ from ota only in their 7:5 output mirrors. Each integrating capacitor (intcap) is 15 cap_mim_m3_1 units, about 29.5 pF, in series with 0.34 MOhm of res_high_po (seven segments of 47 um), whose phase advance cancels the lag of the OTA mirror poles. In each OTA the two diffusors join the sources of the input pair, and each side's input device and diffusor sit in an n-well on their own source, so that no gate capacitance reaches VDD. Then Gm = gm1/(1 + S1/(4 n S2)), with n the body factor of the input stack (about 1.23), and S1/S2 = 6 keeps Gm within 10 % over at least 655.9 mVpp (extracted ota, section 4). The NMOS mirror of diode b into the PMOS diode (mnc) and diode b itself stand under self-biased cascodes on the gate of mnc, and the PMOS diode and output under lvt cascodes on their own gate, so the supply, which node c follows, reaches the output only weakly (doc/notes/supply-rejection.md).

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
| Centre frequency, typical | 587.1 to 648.9 Hz | 594.2 Hz | tt | met |
| Centre frequency, every corner | 432.6 to 803.4 Hz | 493.9 to 695.9 Hz | slow, 70 C and fast, 0 C | met |
| Lower −3 dB edge | 415.2 to 458.9 Hz | 420.5 Hz | tt | met |
| Upper −3 dB edge | 831.3 to 918.8 Hz | 839.3 Hz | tt | met |
| Centre gain, small signal | −1 to 1 dB | −0.37 dB | slow, 0 C | met |
| Gain at 618 Hz after power-up | −1 to 1 dB | −0.20 dB | tt | met |
| Gm linear range (10 %) | at least 400 mVpp | 655.9 mVpp | fast, 70 C | met |
| Gm linear range, stretch | at least 600 mVpp | 655.9 mVpp | fast, 70 C | met |
| THD at 400 mVpp out | at most 2 % | 0.37 % | slow, 0 C | met |
| Output noise, 100 to 1250 Hz | at most 400 uVrms | 112.2 uVrms | fast, 70 C | met |
| ota offset, 3 sigma of 30 samples | ±15 mV | 8.10 mV | tt | met |
| ota_f0 offset, 3 sigma of 30 samples | ±15 mV | 9.32 mV | tt | met |
| Supply current, IREF excluded | at most 1.5 uA | 0.457 uA | tt | met |
| OTA phase margin | at least 60 deg | 89.1 deg | fast, 70 C | met |
| Model centre frequency error | at most 3 % | 0.014 % | slow | met |
| Model dynamic range, stretch | at least 55 dB | 66.7 dB | fast | met |

The extraction of the drawn intcap counts the met4 over met3 area capacitance under every MIM top plate, 1.20 pF of the 1.30 pF that it puts from the plates to VSS, although the capm layer lies between the plates on the top plate's net, so C reads 4 % high and f0 about 4 % low (doc/notes/mim-double-count.md). The nominal code centres f0 with the plates counted once, 617.7 Hz at tt, so the locked rows at tt, which read the extraction as it is, lie 1 % inside their lower limits. The command bench channel_ac_shielded runs the same deck with that term taken out of intcap (ciegm/mim.py measures the shielded area from the GDS), and the trim search and the model bench take the same netlist.

The project holds its margins with rows of its own in the same configuration. They are unlocked, and none is eased once met.

| Own row | Limit | Worst | Where | Status |
|---------|-------|-------|-------|--------|
| Centre frequency, MIM top plates counted once | 587.1 to 648.9 Hz | 617.7 Hz | tt | met |
| Lower −3 dB edge, MIM top plates counted once | 415.2 to 458.9 Hz | 438.0 Hz | tt | met |
| Upper −3 dB edge, MIM top plates counted once | 831.3 to 918.8 Hz | 871.1 Hz | tt | met |
| Output level of the THD run | 392 to 408 mVpp | 399.46 mVpp | tt, 70 C | met |
| THD with VCM at 0.45 and 0.55 V, every corner and temperature | at most 2 % | 0.61 % | slow, 0 C, 0.55 V | met |
| THD in each of 10 mismatch samples | at most 2 % | 0.37 % | fast, 0 C | met |
| Model centre frequency | 587.1 to 648.9 Hz | 617.8 Hz | tt | met |
| Tuned centre frequency against 618 Hz, every corner, 0 and 70 C | ±3 % | +1.10 % | slow, 70 C | met |
| Q at the top code (31) | 1.31 to 1.51 | 1.348 | slow, 70 C | met |
| Centre gain at the top code | −1 to 1 dB | −0.63 dB | slow, 70 C | met |
| Q at the bottom code (0) | 1.31 to 1.51 | 1.489 | fast, 0 C | met |
| Centre gain at the bottom code | −1 to 1 dB | +0.30 dB | fast, 0 C | met |
| THD at the top code, VCM 0.45 to 0.55 V | at most 2 % | 1.78 % | slow, 70 C, 0.55 V | met |
| THD at the bottom code, VCM 0.45 to 0.55 V | at most 2 % | 0.40 % | fast, 0 C, 0.45 V | met |
| Rise of f0 from 1.65 to 1.8 times the nominal tail current | at least 1 % | 3.75 % | slow, 70 C, VCM 0.45 V | met |
| Centre gain at 1.8 times the nominal tail current | −1 to 1 dB | −0.68 dB | slow, 70 C, VCM 0.45 V | met |
| Supply current at the top code | at most 1.5 uA | 0.763 uA | tt | met |
| Supply rejection at 618 Hz, IN gain over VDD gain | at least 40 dB | 45.57 dB | slow, 0 C | met |

The trim bench bisects the code on the channel's AC response at each corner and temperature, with the MIM top plates counted once, in five or six short AC runs, and reports the code nearest 618 Hz with the f0 step to its neighbours. The table gives its result in the same run.

| Corner | Code | Tuned f0 (Hz) | Error | Q | Centre gain (dB) | Step down, up |
|--------|------|---------------|-------|---|------------------|---------------|
| tt, 0 C | 13 | 617.16 | −0.14 % | 1.432 | −0.06 | 1.55 %, 1.59 % |
| tt, 70 C | 22 | 620.73 | +0.44 % | 1.419 | −0.17 | 1.98 %, 2.04 % |
| slow, 0 C | 19 | 618.89 | +0.14 % | 1.381 | −0.38 | 1.81 %, 1.86 % |
| slow, 70 C | 27 | 624.82 | +1.10 % | 1.369 | −0.49 | 2.35 %, 2.44 % |
| fast, 0 C | 6 | 616.77 | −0.20 % | 1.488 | +0.28 | 1.32 %, 1.35 % |
| fast, 70 C | 16 | 617.47 | −0.09 % | 1.476 | +0.17 | 1.58 %, 1.71 % |

The code spans 6 to 27 over the corners, which leaves four codes above the slowest corner and six below the fastest for the spread of a channel. The steps grow with the code, both because each LSB is a larger share of the current and because f0 rises faster with the current at slow, 70 C. The largest step the searches saw is 2.44 %, from code 27 to 28 at slow, 70 C (624.8 to 640.1 Hz with the plates counted once). At code 31 there the extracted channel, plates counted twice, centres at 667.4 Hz. Steps at the other codes of that corner were not run one by one.

The headroom row runs the channel at slow, 70 C, 1.7 V with VCM at 0.45 V and IREF raised to 1.65 and 1.8 times its nominal value at the nominal code: f0 rises from 661.0 to 685.8 Hz, and Q is 1.341 and the centre gain −0.68 dB at 1.8 times. doc/notes/tuning-headroom.md gives the device that left saturation first and the resized NMOS mirrors. There node c sits at 0.25 V, and the cascode of mnc leaves saturation, which the rows allow.

The supply rejection, the ratio of the gain from IN to OUT to the gain from VDD to OUT at 618 Hz (channel_psrr), is 45.57 dB at slow, 0 C to 47.60 dB at fast, 0 C, against the own row's 40 dB. The bench sinks IREF with the reference alone, and capacitance on IREF lowers the rejection. It was 24.5 dB before the input wells moved to the sources and the mirrors took their cascodes (section 1, doc/notes/supply-rejection.md).

The mismatch row runs at fast, 0 C, where THD is worst at the nominal VCM. This run catches the planted fault of an OTA output stack one unit short (offset −56.6 mV at 3 sigma) and the planted fault of an integrating capacitor one MIM unit short, whose build redraws intcap too (model centre frequency 660.9 Hz against at most 648.9 Hz).

The channel model (ciegm/model.py) takes the Gm(vid) curves, output swing, offsets, mirror lags, pin and node admittances and noise densities of the cells from block simulations at each corner, inside the `model` bench, and that bench runs the channel's AC response as well. Each OTA carries its two input branches, whose mirror poles follow their currents, and the input capacitance of each OTA follows its gate voltage (doc/notes/model-thd.md). In the run above its centre frequency lies within 0.014 % of the transistors' at tt, slow and fast and its Q within 0.1 %. It gives 2 % THD at 698 to 763 mVpp and a dynamic range of 66.7 to 69.9 dB. The input capacitance law of its nodes is held above zero at large swings (doc/notes/model-pin-law.md). tests/test_model.py holds it to hand-solved answers, and every one of twelve deliberate bugs (`make mutations`, doc/notes/model-mutations.md) fails those tests. doc/datasheet.rst gives the channel's characteristics, the model's THD against the transistors and its THD with the loop OTAs at 3 sigma of offset.

Each drawn cell is also signed off alone, with the rows below from `signoff run` of its configuration in the same CI run. The cell named is extracted and the other cells of the bench are schematics, except in signoff/channel.toml, whose one cell is the whole macro, extracted flat with every leaf and the wiring between them.

| Configuration | Row | Limit | Worst | Status |
|---------------|-----|-------|-------|--------|
| signoff/ota.toml | offset of the drawn ota, 3 sigma of 30 samples | ±15 mV | 8.10 mV | met, SIGNOFF PASS |
| signoff/ota_f0.toml | phase margin of the drawn ota_f0 | at least 60 deg | 89.0 deg (fast, 70 C) | met, SIGNOFF PASS |
| signoff/bias.toml | centre frequency with the drawn bias bank | 587.1 to 648.9 Hz | 622.6 Hz | met, SIGNOFF PASS |
| signoff/buffer.toml | centre gain with the drawn buffer, every corner and temperature | −1 to 1 dB | −0.36 dB (slow, 0 C) | met, SIGNOFF PASS |
| signoff/intcap.toml | centre frequency with the drawn intcap, every corner and temperature | 432.6 to 803.4 Hz | 495.5 to 699.0 Hz | met, SIGNOFF PASS |
| signoff/channel.toml | centre frequency of the drawn channel, every corner and temperature | 432.6 to 803.4 Hz | 492.3 to 693.3 Hz | met, SIGNOFF PASS |

signoff/ota.toml catches a planted layout fault of units abutted across nets, and signoff/channel.toml one of two loop straps crossed in the macro, both by LVS.

The crossings of the corner ranges (slow and cold, fast and hot at 1.7 V, passives against transistors) are recorded in doc/crossings.md, for the extracted leaves and for the drawn macro, and every row that holds at every corner is met there. The integration figures (DC levels, IREF pin, pin loads, power-up, supply rejection, IREF for 618 Hz and area) are in doc/integration.md. Both were rerun on the present cells, with the input wells on the sources and the cascoded mirrors, and section 1 of each names its run. `make vcm` was rerun too (doc/vcm_range.md): every binding row of its benches holds at VCM 0.45 and 0.55 V and the short benches' rows at 0.40 and 0.65 V. With the input wells on their sources the input pairs need less VSG, so the window moved up: the stretch row of 600 mVpp now misses at 0.45 V (554.8 mVpp at fast, 70 C) and holds at 0.55 V (621.7 mVpp at slow, 0 C), where it missed before, and the Gm range at 0.65 V now holds (443.2 mVpp). The own rows thd_vcm_margin, thd_top_code and thd_bottom_code hold the distortion at both ends of the VCM window in every CI run. signoff/pending, which CI prints, is empty.

## 5 Drawn cells

Two klayout.db scripts draw the channel. layout/core.py draws ota, ota_f0, bias and the buffer from the same description that types out their netlists (ciegm/cells.py), so a change of a size or a segment count moves both views, and it draws intcap to the sizes of its netlist. layout/channel.py places the eight cells and wires them into the channel macro. Each cell passes the kit's KLayout DRC deck and Magic's full rules with no error and matches its schematic in netgen. The sizes and areas below are those that the two scripts print and signoff reports.

| Cell | Size | Area |
|------|------|------|
| ota | 164.6 × 199.4 um | 32 828 um² |
| ota_f0 | 168.2 × 204.8 um | 34 454 um² |
| bias | 183.7 × 193.1 um | 35 467 um² |
| buffer | 156.8 × 30.2 um | 4 739 um² |
| intcap | 159.8 × 115.0 um | 18 378 um² |
| channel, the macro | 381.3 × 733.3 um | 279 620 um² |

The macro takes 32 % more than its leaves. Most of it is the trunks between the columns and rows, and the bias bank, which grew with the trim, leaves a bare area beside the buffer in the bottom row.

The buffer's current source is one tail unit between dummy rows in the n-well at VDD, and its lvt follower sits below in an n-well island of its own, ringed by an n-tap on OUT and no wider than the follower needs, which holds the well's load on OUT to 17.0 fF in its extraction (doc/notes/follower-well.md). intcap is 15 cap_mim_m3_1 units of 31.15 um in three rows of five on one met3 bottom plate, their met4 top plates strapped together, with its seven res_high_po segments (w = 0.35, l = 47 um) in a serpentine below over a p-tap bar. The last segment rises in a via stack to the top plates, 3 um clear of the bottom plate.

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

The project needs the `signoff` command, which is installed on the project's machines and is not part of this repository. It runs the benches of each configuration in signoff/ at every corner and judges each figure against the locked rows that the configuration includes, or against its own rows. For the drawn cells it also runs DRC, LVS and extraction. Only SIGNOFF PASS, the last line of `signoff run`, means signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. `.ci/run` runs the unit tests and `signoff run` of all eight configurations. On a clean clone of commit a1068d6 on this 8-core machine the run took 21 min 34 s and 101 min 56 s of user time (5 min 34 s of system time), within the project's budget of 30 minutes and two hours of CPU time, and on 2 cores it would come to about 54 min if the work divides evenly (not run). signoff/ciegm.toml took 361 s for its rows and 198 s for its faults, signoff/bank.toml 381 s and 38 s, and each drawn cell's configuration under a minute. The THD runs of the three channels take about half of the CPU time (channel_thd 23 min, bank_thd_ch1 and _ch2 24 min), the model bench 9 min, the supply rejection of the bank 5 min. Against the run before the supply work (14 min 20 s and 60 min 37 s) every OTA carries four cascode devices and eight well islands, the bank has one more bench, and the THD runs of the lower channels cost 24 min against 18 min (doc/notes/bank-ci-cost.md). It ends with SIGNOFF PASS for signoff/ciegm.toml, signoff/bank.toml and the six configurations of the drawn cells, with signoff/pending empty. A second clean clone, of commit 328b11f, after the records and the comments of the description had changed, took 21 min 15 s and 99 min 30 s of user time, rc 0, with every configuration's table of rows identical to the first.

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
| sweeps/ | the crossing corners, the VCM steps, the integration figures, the datasheet curves, the bank's response, model and crosstalk (bank.py, doc/bank.md), the supply rejection of every channel and the OTAs' common-mode gain (psrr.py, psrr.toml with the bench ota_cm, doc/psrr.md) and the offsets over 100 mismatch samples (offsets.py), with their scripts |
| tests/ | unit tests, self-written cases (among them the model's deliberate bugs) and planted faults |
| doc/ | datasheet with its curves, design review, crossings, VCM range, integration figures, supply rejection, design notes and the layout pictures |
