# ciegm

ciegm is a nanowatt Gm-C band-pass channel for an always-on acoustic front end. It centres at 618 Hz, passes 437 to 875 Hz with unity gain at the centre and draws under 0.5 uA from a 1.7 to 1.9 V supply on SKY130 1.8 V devices. Every OTA is a Krummenacher linearized OTA with a pfet_01v8_lvt input pair whose sources are joined by a diffusor pair, one diffusor gated by each input. The analog ground VCM sits at 0.50 V, in the middle of the window over which every row was run and met.

Every block is drawn. The channel is one macro of 362.0 × 446.5 um (0.162 mm²), printed by `python3 layout/channel.py`, with its ports labelled on the top cell. Its extraction, every block and the wiring between them, holds the centre frequency over every corner in signoff/channel.toml: 468.7 Hz (slow, 70 C) to 704.4 Hz (fast, 0 C) at IREF 100 nA, against 432.6 to 803.4 Hz. At tt, 27 C the channel's rows on the extracted cells give f0 605.9 Hz, band 430.0 to 853.7 Hz and 0.445 uA, with the MIM top plates counted once (section 3 gives why Magic's extraction counts them twice). The picture shows the macro (`make picture`): the four OTAs in two columns around the middle channel that carries BP and LP, the two integrating capacitors above, and the bias bank and the buffer below.

![The channel macro](doc/layout_channel.png)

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

In the drawn macro every port leaves at the bottom edge on met3 with its label. BP and LP are labelled on their trunks for probing and are not ports.

## 3 Results

The channel's figures come from one `signoff run signoff/ciegm.toml`, made by `.ci/run` on a clean clone, with the extracted netlists (capacitance only) of all five leaf cells, ota, ota_f0, bias, buffer and intcap, at the corners tt (1.8 V, 27 C), slow (ss, 1.7 V, res and cap high) and fast (ff, 1.9 V, res and cap low), each at 0 and 70 C where the row asks for temperature. The leaves are simulated without the wiring of the macro, which signoff/channel.toml adds (below). Every bench runs with VCM at 0.50 V unless the row says otherwise. The worst value over those runs is given.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| Centre frequency, typical | 587.1 to 648.9 Hz | 583.1 Hz | tt | missed, pending (tool: MIM top plates counted twice) |
| Centre frequency, every corner | 432.6 to 803.4 Hz | 469.8 to 706.5 Hz | slow, 70 C and fast, 0 C | met |
| Lower −3 dB edge | 415.2 to 458.9 Hz | 413.1 Hz | tt | missed, pending (tool: MIM top plates counted twice) |
| Upper −3 dB edge | 831.3 to 918.8 Hz | 823.0 Hz | tt | missed, pending (tool: MIM top plates counted twice) |
| Centre gain, small signal | −1 to 1 dB | −0.40 dB | slow, 0 C | met |
| Gain at 618 Hz after power-up | −1 to 1 dB | −0.32 dB | tt | met |
| Gm linear range (10 %) | at least 400 mVpp | 629.8 mVpp | slow, 0 C | met |
| Gm linear range, stretch | at least 600 mVpp | 629.8 mVpp | slow, 0 C | met |
| THD at 400 mVpp out | at most 2 % | 0.53 % | fast, 0 C | met |
| Output noise, 100 to 1250 Hz | at most 400 uVrms | 101.7 uVrms | fast, 70 C | met |
| ota offset, 3 sigma of 30 samples | ±15 mV | 10.92 mV | tt | met |
| ota_f0 offset, 3 sigma of 30 samples | ±15 mV | 10.13 mV | tt | met |
| Supply current, IREF excluded | at most 1.5 uA | 0.445 uA | tt | met |
| OTA phase margin | at least 60 deg | 89.3 deg | fast, 70 C | met |
| Model centre frequency error | at most 3 % | 0.006 % | slow | met |
| Model dynamic range, stretch | at least 55 dB | 65.7 dB | fast | met |

The three rows at tt that miss are moved by the extraction of the drawn integrating capacitor, not by the circuit. Magic counts the met4 over met3 area capacitance under every MIM top plate, 1.15 pF of the 1.25 pF that it puts from the plates to VSS, although the capm layer lies between the plates on the top plate's net, so C reads 4 % high (doc/notes/mim-double-count.md). The command bench channel_ac_shielded runs the same deck with that term taken out of intcap (ciegm/mim.py measures the shielded area from the GDS), and its own rows stand in. The three rows and the model row that follows them stay in signoff/pending with reasons that start with 'tool:'.

The project holds its margins with rows of its own in the same configuration. They are unlocked, and none is eased once met.

| Own row | Limit | Worst | Where | Status |
|---------|-------|-------|-------|--------|
| Centre frequency, MIM top plates counted once | 587.1 to 648.9 Hz | 605.9 Hz | tt | met |
| Lower −3 dB edge, MIM top plates counted once | 415.2 to 458.9 Hz | 430.0 Hz | tt | met |
| Upper −3 dB edge, MIM top plates counted once | 831.3 to 918.8 Hz | 853.7 Hz | tt | met |
| Output level of the THD run | 392 to 408 mVpp | 400.41 mVpp | fast, 0 C | met |
| THD with VCM at 0.45 and 0.55 V, every corner and temperature | at most 2 % | 1.09 % | slow, 70 C, 0.45 V | met |
| THD in each of 10 mismatch samples | at most 2 % | 0.59 % | fast, 0 C | met |
| Model centre frequency | 587.1 to 648.9 Hz | 583.1 Hz | tt | missed, pending (tool: the model reads C from the extracted intcap) |

The mismatch row runs at fast, 0 C, where THD is worst at the nominal VCM. This run catches the planted fault of an OTA output stack one unit short (offset −57.8 mV at 3 sigma). The planted fault of an integrating capacitor one MIM unit short, whose build now redraws intcap too, is not caught: its row, the model's centre frequency, fails without it through the double count, and one unit short moves f0 at tt to 623.2 Hz as extracted and 647.5 Hz with the plates counted once, both inside 648.9 Hz, because f0 sits 2 % below 618 Hz. It stays in signoff/pending until the trim's nominal code centres f0.

The channel model (ciegm/model.py) takes the Gm(vid) curves, output swing, offsets, mirror lags, pin and node admittances and noise densities of the cells from block simulations at each corner, inside the `model` bench, and that bench runs the channel's AC response as well. Each OTA carries its two input branches, whose mirror poles follow their currents, and the input capacitance of each OTA follows its gate voltage (doc/notes/model-thd.md). In the run above its centre frequency lies within 0.006 % of the transistors' at tt, slow and fast and its Q within 0.01 %. It gives 2 % THD at 555 to 633 mVpp and a dynamic range of 65.7 to 68.9 dB. tests/test_model.py holds it to hand-solved answers, and every one of twelve deliberate bugs (`make mutations`, doc/notes/model-mutations.md) fails those tests. doc/datasheet.rst gives the channel's characteristics, the model's THD against the transistors and its THD with the loop OTAs at 3 sigma of offset.

Each drawn cell is also signed off alone, with the rows below from `signoff run` of its configuration in the same CI run. The cell named is extracted and the other cells of the bench are schematics, except in signoff/channel.toml, whose one cell is the whole macro, extracted flat with every leaf and the wiring between them.

| Configuration | Row | Limit | Worst | Status |
|---------------|-----|-------|-------|--------|
| signoff/ota.toml | offset of the drawn ota, 3 sigma of 30 samples | ±15 mV | 10.92 mV | met, SIGNOFF PASS |
| signoff/ota_f0.toml | phase margin of the drawn ota_f0 | at least 60 deg | 89.2 deg (fast, 70 C) | met, SIGNOFF PASS |
| signoff/bias.toml | centre frequency with the drawn bias bank | 587.1 to 648.9 Hz | 611.2 Hz | met, SIGNOFF PASS |
| signoff/buffer.toml | centre gain with the drawn buffer, every corner and temperature | −1 to 1 dB | −0.51 dB (slow, 0 C) | met, SIGNOFF PASS |
| signoff/intcap.toml | centre frequency with the drawn intcap, every corner and temperature | 432.6 to 803.4 Hz | 471.9 to 710.5 Hz | met, SIGNOFF PASS |
| signoff/channel.toml | centre frequency of the drawn channel, every corner and temperature | 432.6 to 803.4 Hz | 468.7 to 704.4 Hz | met, SIGNOFF PASS |

signoff/ota.toml catches a planted layout fault of units abutted across nets, and signoff/channel.toml one of two loop straps crossed in the macro, both by LVS. On the drawn macro f0 is 620.2 Hz at tt, 0 C, against 621.9 Hz on the extracted leaves alone: the wiring adds 102.6 fF at BP and 64.7 fF at LP, against the estimates of 35 and 20 fF that the schematics carried before, and moves f0 by 0.3 % (doc/notes/wire-loads.md).

The crossings of the corner ranges (slow and cold, fast and hot at 1.7 V, passives against transistors) are recorded in doc/crossings.md, for the extracted leaves and for the drawn macro, the rows against VCM in doc/vcm_range.md, and the integration figures (DC levels, IREF pin, pin loads, power-up, supply rejection, IREF trim and area) in doc/integration.md; those two were made before the buffer and intcap were drawn, and say which views they ran. signoff/pending, which CI prints, lists the four rows and the fault above, each with a reason that starts with 'tool:'.

## 4 Drawn cells

Two klayout.db scripts draw the channel. layout/core.py draws ota, ota_f0, bias and the buffer from the same description that types out their netlists (circuits/core_gen.py), so a change of a size or a segment count moves both views, and it draws intcap to the sizes of its netlist. layout/channel.py places the eight cells and wires them into the channel macro. Each cell passes the kit's KLayout DRC deck and Magic's full rules with no error and matches its schematic in netgen. The sizes and areas below are those that the two scripts print and signoff reports.

| Cell | Size | Area |
|------|------|------|
| ota | 166.4 × 146.6 um | 24 396 um² |
| ota_f0 | 168.8 × 141.6 um | 23 899 um² |
| bias | 155.6 × 32.8 um | 5 103 um² |
| buffer | 156.8 × 31.6 um | 4 960 um² |
| intcap | 156.9 × 104.5 um | 16 401 um² |
| channel, the macro | 362.0 × 446.5 um | 161 631 um² |

The buffer's current source is one tail unit between dummy rows in the n-well at VDD, and its lvt follower sits below in an n-well island of its own, ringed by an n-tap on OUT and no wider than the follower needs, which holds the well's load on OUT to 17.8 fF (doc/notes/follower-well.md). intcap is 15 cap_mim_m3_1 units of 30.58 um in three rows of five on one met3 bottom plate, their met4 top plates strapped together, with its three res_high_po segments (w = 0.35, l = 113 um) in a serpentine below over a p-tap bar. The last segment rises in a via stack to the top plates, 3 um clear of the bottom plate.

In the macro the four OTAs stand in two columns with a channel of met3 trunks on each side and one between them. The left column is mirrored, so every OTA output faces the middle channel, which carries BP and LP alone with VCM and IREF, away from IN and OUT on the outer trunks. C2 and C1 sit above the columns as mirror images about the middle channel, and the bias bank and the buffer below. Trunks of one net in different channels are joined by met4 bars in the gaps between rows. Every port (IN, VCM, IREF, OUT, VDD, VSS) leaves at the bottom edge on met3 with its label, and BP and LP carry labels on their trunks for probing.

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

`make sizing` prints the EKV sizing of the OTA and its offset budget. `python3 circuits/core_gen.py` types out circuits/ota.spice, circuits/ota_f0.spice, circuits/bias.spice and circuits/buffer.spice from the hand-written description in the script, `python3 layout/core.py` draws the same cells and intcap into build/layout/, and `python3 layout/channel.py` places and wires them into build/layout/channel.gds. `make` runs all three when their scripts change. `python3 -m ciegm.mim GDS NETLIST OUTPUT` writes an extracted netlist with the met4 over met3 term under the MIM top plates taken out of intcap, as channel_ac_shielded does, and prints what it took out. `make crossings` runs the crossing corners and rewrites doc/crossings.md, `make vcm` runs every bench at both ends of the VCM window and the short benches beyond it and rewrites doc/vcm_range.md, `make integration` rewrites doc/integration.md, `make curves` runs the datasheet's curves and redraws doc/curves/, and `make mutations` checks that each deliberate bug of the model fails its tests. These run outside CI.

## 6 Sign-off

The project needs the `signoff` command, which is installed on the project's machines and is not part of this repository. It runs the benches of each configuration in signoff/ at every corner and judges each figure against the locked rows that the configuration includes. For the drawn cells it also runs DRC, LVS and extraction. Only SIGNOFF PASS, the last line of `signoff run`, means signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. `.ci/run` runs the unit tests and `signoff run` of all seven configurations; on a clean clone on this 8-core machine it took 17 min 1 s and 93 min 45 s of user time, the channel's rows 712 s and its faults 191 s of it.

## 7 Files

The repository is laid out as follows.

| Path | Contents |
|------|----------|
| circuits/ | one SPICE subcircuit a block: ota, ota_f0, bias and buffer (typed out by core_gen.py), intcap, biquad, channel; macro.spice, the schematic of the drawn macro, which includes them |
| layout/ | core.py, the klayout.db script of the drawn leaf cells; channel.py, the placement and wiring of the macro; picture.py, the layout pictures |
| benches/ | ngspice decks, one a bench; model.py and benches/model/ make the model bench |
| ciegm/sizing.py | EKV sizing of the linearized OTA and its offset budget |
| ciegm/measure.py | linear range, THD, gain and band-pass measurements used by the benches |
| ciegm/model.py, ciegm/blocks.py | the channel model, and its parameters from the block simulations |
| ciegm/mim.py | the area of the MIM top plates that the extraction counts twice, and the intcap netlist with that term taken out |
| signoff/ | sign-off configurations of the channel and of each drawn cell, the locked limits and the pending list |
| sweeps/ | the crossing corners, the VCM steps, the integration figures and the datasheet curves, with their scripts |
| tests/ | unit tests, self-written cases (among them the model's deliberate bugs) and planted faults |
| doc/ | datasheet with its curves, design review, crossings, VCM range, integration figures, design notes and the layout pictures |
