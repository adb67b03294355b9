# ciegm

ciegm is a nanowatt Gm-C band-pass channel for an always-on acoustic front end. It centres at 618 Hz, passes 437 to 875 Hz with unity gain at the centre and draws under 0.5 uA from a 1.7 to 1.9 V supply on SKY130 1.8 V devices. Every OTA is a Krummenacher linearized OTA with a pfet_01v8_lvt input pair whose sources are joined by a diffusor pair, one diffusor gated by each input. The analog ground VCM sits at 0.50 V, in the middle of the window over which every row was run and met. The two OTAs and the bias bank are drawn with their mirrors in common centroid, and the channel is signed off with their extracted netlists. The buffer and the integrating capacitors are not drawn yet and are simulated as their schematics.

## 1 Block diagram

The channel is a two-integrator OTA-C biquad, a bias bank that divides the bench reference current, and a PMOS source follower that drives the next stage.

```
 IN ──►[ota    xin  + IN  − VCM]──┐
                                   ├─ BP ─┬─ intcap (R1, C1) ─ VSS
       [ota    xq   + VCM − BP ]──┤      ├──►[ota_f0 xlp + BP − VCM]── LP ─┬─ intcap (R2, C2) ─ VSS
       [ota_f0 xfb  + VCM − LP ]──┘      │                                 │
                 ▲                        └──►[buffer]──► OUT (1 pF)        │
                 └──────────────────────────────────────────────────────────┘
 IREF ◄── bias (4 tail units) ── VBP ──► every tail and the buffer source
```

With C1 = C2 = C, f0 = Gm_f0/(2πC), Q = Gm_f0/Gm = 1.4 and the centre gain is Gm_xin/Gm_xq = 1. The loop OTAs (ota_f0) differ from ota only in their 7:5 output mirrors. Each integrating capacitor (intcap) is 15 cap_mim_m3_1 units, about 28 pF, in series with 0.34 MOhm of res_high_po, whose phase advance cancels the lag of the OTA mirror poles. In each OTA the two diffusors join the sources of the input pair, so Gm = gm1/(1 + S1/(4 S2)), and S1/S2 = 6 with tails at half the inversion level of the mirrors keeps Gm within 10 % over more than 620 mVpp.

## 2 Ports

The channel subcircuit has the following ports.

| Port | Direction | Description |
|------|-----------|-------------|
| IN   | input  | signal, riding on VCM |
| VCM  | input  | analog ground of the preceding stage, 0.50 V (0.45 to 0.55 V) |
| IREF | bias   | reference current sunk by the bench, 100 nA; also the bias line VBP |
| OUT  | output | band-pass output, 0.12 to 0.43 V above BP, for a 1 pF load |
| VDD  | supply | 1.7 to 1.9 V |
| VSS  | supply | ground |

## 3 Results

The channel's figures come from one `signoff run signoff/ciegm.toml`, made by `.ci/run` on a clean clone, with the extracted netlists of ota, ota_f0 and bias (capacitance only) and the schematics of buffer and intcap, at the corners tt (1.8 V, 27 C), slow (ss, 1.7 V, res and cap high) and fast (ff, 1.9 V, res and cap low), each at 0 and 70 C where the row asks for temperature. Every bench runs with VCM at 0.50 V unless the row says otherwise. signoff labels these rows "on the schematic" because the buffer is still a schematic. The worst value over those runs is given.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| Centre frequency, typical | 587.1 to 648.9 Hz | 607.6 Hz | tt | met |
| Centre frequency, every corner | 432.6 to 803.4 Hz | 487.5 to 739.9 Hz | slow, 70 C and fast, 0 C | met |
| Lower −3 dB edge | 415.2 to 458.9 Hz | 431.3 Hz | tt | met |
| Upper −3 dB edge | 831.3 to 918.8 Hz | 856.0 Hz | tt | met |
| Centre gain, small signal | −1 to 1 dB | −0.36 dB | slow, 0 C | met |
| Gain at 618 Hz after power-up | −1 to 1 dB | −0.16 dB | tt | met |
| Gm linear range (10 %) | at least 400 mVpp | 629.8 mVpp | slow, 0 C | met |
| Gm linear range, stretch | at least 600 mVpp | 629.8 mVpp | slow, 0 C | met |
| THD at 400 mVpp out | at most 2 % | 0.59 % | fast, 0 C | met |
| Output noise, 100 to 1250 Hz | at most 400 uVrms | 103.7 uVrms | fast, 70 C | met |
| ota offset, 3 sigma of 30 samples | ±15 mV | 10.92 mV | tt | met |
| ota_f0 offset, 3 sigma of 30 samples | ±15 mV | 10.13 mV | tt | met |
| Supply current, IREF excluded | at most 1.5 uA | 0.445 uA | tt | met |
| OTA phase margin | at least 60 deg | 89.2 deg | fast, 70 C | met |
| Model centre frequency error | at most 3 % | 0.006 % | slow | met |
| Model dynamic range, stretch | at least 55 dB | 65.4 dB | fast | met |

The project holds its margins with rows of its own in the same configuration. They are unlocked, and none is eased once met.

| Own row | Limit | Worst | Where | Status |
|---------|-------|-------|-------|--------|
| Output level of the THD run | 392 to 408 mVpp | 400.45 mVpp | fast, 0 C | met |
| THD with VCM at 0.45 and 0.55 V, every corner and temperature | at most 2 % | 1.12 % | slow, 70 C, 0.45 V | met |
| THD in each of 10 mismatch samples | at most 2 % | 0.66 % | fast, 0 C | met |
| Model centre frequency | 587.1 to 648.9 Hz | 607.6 Hz | tt | met |

The mismatch row runs at fast, 0 C, where THD is worst at the nominal VCM. This run catches both planted circuit faults: an OTA output stack one unit short (offset −57.8 mV at 3 sigma) and an integrating capacitor one MIM unit short (model centre frequency 649.4 Hz against at most 648.9 Hz, a margin that the move of VCM to 0.50 V narrowed).

The channel model (ciegm/model.py) takes the Gm(vid) curves, output swing, offsets, mirror lags, pin and node admittances and noise densities of the cells from block simulations at each corner, inside the `model` bench, and that bench runs the channel's AC response as well. Each OTA carries its two input branches, whose mirror poles follow their currents, and the input capacitance of each OTA follows its gate voltage (doc/notes/model-thd.md). In the run above its centre frequency lies within 0.006 % of the transistors' at tt, slow and fast and its Q within 0.02 %. It gives 2 % THD at 547 to 626 mVpp and a dynamic range of 65.4 to 68.7 dB. tests/test_model.py holds it to hand-solved answers, and every one of twelve deliberate bugs (`make mutations`, doc/notes/model-mutations.md) fails those tests. doc/datasheet.rst gives the channel's characteristics, the model's THD against the transistors and its THD with the loop OTAs at 3 sigma of offset.

Each drawn cell is also signed off alone, with the rows below from `signoff run` of its configuration in the same CI run. The cell named is extracted and the other cells of the bench are schematics.

| Configuration | Row | Limit | Worst | Status |
|---------------|-----|-------|-------|--------|
| signoff/ota.toml | offset of the drawn ota, 3 sigma of 30 samples | ±15 mV | 10.92 mV | met, SIGNOFF PASS |
| signoff/ota_f0.toml | phase margin of the drawn ota_f0 | at least 60 deg | 89.2 deg (fast, 70 C) | met, SIGNOFF PASS |
| signoff/bias.toml | centre frequency with the drawn bias bank | 587.1 to 648.9 Hz | 610.6 Hz | met, SIGNOFF PASS |

The centre frequency at tt is 610.6 Hz with only the bias bank extracted (signoff/bias.toml) and 607.6 Hz with every drawn cell extracted, a difference of 0.5 %.

The crossings of the corner ranges (slow and cold, fast and hot at 1.7 V, passives against transistors) are recorded in doc/crossings.md, the rows against VCM in doc/vcm_range.md, and the integration figures (DC levels, IREF pin, pin loads, power-up, supply rejection, IREF trim and area) in doc/integration.md. signoff/pending, which CI prints, lists the buffer, intcap and the channel macro, which are not drawn yet.

## 4 Drawn cells

The three cells are drawn by layout/core.py from the same description that types out their netlists, so a change of a size or a segment count moves both views. Each passes the kit's KLayout DRC deck and Magic's full rules with no error and matches its schematic in netgen. The areas below are those that `python3 layout/core.py` prints and signoff reports.

| Cell | Size | Area |
|------|------|------|
| ota | 166.4 × 146.6 um | 24 396 um² |
| ota_f0 | 168.8 × 141.6 um | 23 899 um² |
| bias | 155.6 × 32.8 um | 5 103 um² |

The input and diffusor units of each OTA form one common-centroid column inside the n-well (m1a m1b m1b m1a over m2b m2a m2a m2b). The NMOS mirror stacks (mda, mdb, mnc, mno) form a second common-centroid array, three units wide, in which all four share one centroid, with a dummy row on the n-well side and another along its far edge. The PMOS diode and output (mpd, mpo) share the centroid of a third array, five units wide, with a dummy row on the side of the n-well edge. Every row of these arrays has a dummy at each end, and an empty slot holds a dummy. The tails and the bias diode units have dummy rows at both ends, and each cell has an n-tap ring and a p-tap ring with a tap bar under every row. doc/layout_ota.png shows the drawn ota (`make picture`), and doc/notes/mirror-placement.md gives the placement that this replaced.

`python3 layout/core.py` prints, for every matched pair, the distance between the centroids of its halves and the least distance of any of its units to the n-well edge. A centroid is the gate-area weighted mean of the units' gate centres, and the distance to the n-well is measured from the unit's diffusion. The tails and the bias units span the width of the well, so their end segments lie 2.89 um (ota, ota_f0) and 1.71 um (bias) from its side edges, and both units of each pair see that edge alike. The two tail units (mt1, mt2) are one row each between dummy rows, 4.95 um apart, as before.

The table below gives the pairs of ota and ota_f0 as drawn.

| Pair | Centroids apart, ota | To n-well, ota | Centroids apart, ota_f0 | To n-well, ota_f0 |
|------|----------------------|----------------|-------------------------|-------------------|
| m1a/m1b | 0.00 um | 21.64 um | 0.00 um | 21.64 um |
| m2a/m2b | 0.00 um | 15.79 um | 0.00 um | 15.79 um |
| mt1/mt2 | 4.95 um | 2.89 um | 4.95 um | 2.89 um |
| mda/mdb | 0.00 um | 6.66 um | 0.00 um | 6.66 um |
| mda/mno | 0.00 um | 6.66 um | 0.00 um | 6.66 um |
| mdb/mnc | 0.00 um | 11.69 um | 0.00 um | 6.66 um |
| mpd/mpo | 0.00 um | 10.48 um | 0.00 um | 10.48 um |

In bias the outer diode units (mr1, mr4) and the inner ones (mr2, mr3) share their centroid, 1.71 um from the n-well edge.

## 5 Use

Two commands serve on a fresh machine:

```
make          # every bench at tt, then the results table
make check    # unit tests, then signoff run on every configuration in signoff/
```

`make sizing` prints the EKV sizing of the OTA and its offset budget. `python3 circuits/core_gen.py` types out circuits/ota.spice, circuits/ota_f0.spice and circuits/bias.spice from the hand-written description in the script, and `python3 layout/core.py` draws the same cells into build/layout/. `make` runs both when their scripts change. `make crossings` runs the crossing corners and rewrites doc/crossings.md, `make vcm` runs every bench at both ends of the VCM window and the short benches beyond it and rewrites doc/vcm_range.md, `make integration` rewrites doc/integration.md, `make curves` runs the datasheet's curves and redraws doc/curves/, and `make mutations` checks that each deliberate bug of the model fails its tests. These run outside CI.

## 6 Sign-off

The project needs the `signoff` command, which is installed on the project's machines and is not part of this repository. It runs the benches of each configuration in signoff/ at every corner and judges each figure against the locked rows that the configuration includes. For the drawn cells it also runs DRC, LVS and extraction. Only SIGNOFF PASS, the last line of `signoff run`, means signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## 7 Files

The repository is laid out as follows.

| Path | Contents |
|------|----------|
| circuits/ | one SPICE subcircuit a block: ota, ota_f0 and bias (typed out by core_gen.py), intcap, buffer, biquad, channel |
| layout/ | klayout.db script of the drawn core, and the script of its picture |
| benches/ | ngspice decks, one a bench; model.py and benches/model/ make the model bench |
| ciegm/sizing.py | EKV sizing of the linearized OTA and its offset budget |
| ciegm/measure.py | linear range, THD, gain and band-pass measurements used by the benches |
| ciegm/model.py, ciegm/blocks.py | the channel model, and its parameters from the block simulations |
| signoff/ | sign-off configurations of the channel and of each drawn cell, the locked limits and the pending list |
| sweeps/ | the crossing corners, the VCM steps, the integration figures and the datasheet curves, with their scripts |
| tests/ | unit tests, self-written cases (among them the model's deliberate bugs) and planted faults |
| doc/ | datasheet with its curves, design review, crossings, VCM range, integration figures, design notes and the layout picture |
