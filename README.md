# ciegm

ciegm is a nanowatt Gm-C band-pass channel for an always-on acoustic front end. It centres at 618 Hz, passes 437 to 875 Hz with unity gain at the centre and draws under 0.5 uA from a 1.7 to 1.9 V supply on SKY130 1.8 V devices. Every OTA is a Krummenacher linearized OTA with a pfet_01v8_lvt input pair whose sources are joined by a diffusor pair. This release is the first cut: every block is transistors on the schematic, and no block is drawn yet.

## 1 Block diagram

The channel is a two-integrator OTA-C biquad, a bias bank that divides the bench reference current, and a PMOS source follower that drives the next stage.

```
 IN ──►[ota    xin  + IN  − VCM]──┐
                                   ├─ BP ─┬─ R1 ─ C1 ─ VSS
       [ota    xq   + VCM − BP ]──┤      ├──►[ota_f0 xlp + BP − VCM]── LP ─┬─ R2 ─ C2 ─ VSS
       [ota_f0 xfb  + VCM − LP ]──┘      │                                 │
                 ▲                        └──►[buffer]──► OUT (1 pF)        │
                 └──────────────────────────────────────────────────────────┘
 IREF ◄── bias (4 tail units) ── VBP ──► every tail and the buffer source
```

With C1 = C2 = C, f0 = Gm_f0/(2πC), Q = Gm_f0/Gm = 1.4 and the centre gain is Gm_xin/Gm_xq = 1. The loop OTAs (ota_f0) differ from ota only in their 7:5 output mirrors. R1 and R2 (0.42 MOhm of res_high_po each) add a phase advance that cancels the lag of the OTA mirror poles, which would otherwise raise Q to 1.7 and the centre gain by 1.5 dB.

## 2 Ports

The channel subcircuit has the following ports.

| Port | Direction | Description |
|------|-----------|-------------|
| IN   | input  | signal, riding on VCM |
| VCM  | input  | analog ground of the preceding stage, 0.45 V |
| IREF | bias   | reference current sunk by the bench, 100 nA; also the bias line VBP |
| OUT  | output | band-pass output, for a 1 pF load |
| VDD  | supply | 1.7 to 1.9 V |
| VSS  | supply | ground |

## 3 Results

The figures below come from `signoff run signoff/ciegm.toml` on the schematic, with junction areas and estimated wire loads, at the corners tt (1.8 V, 27 C), slow (ss, 1.7 V, res and cap high) and fast (ff, 1.9 V, res and cap low), each at 0 and 70 C where the row asks for temperature. The worst value over those runs is given.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| Centre frequency, typical | 587.1 to 648.9 Hz | 612.3 Hz | tt | met |
| Centre frequency, every corner | 432.6 to 803.4 Hz | 742.9 Hz | fast, 0 C | met |
| Lower −3 dB edge | 415.2 to 458.9 Hz | 432.1 Hz | tt | met |
| Upper −3 dB edge | 831.3 to 918.8 Hz | 868.0 Hz | tt | met |
| Centre gain, small signal | −1 to 1 dB | −0.47 dB | slow, 0 C | met |
| Gain at 618 Hz after power-up | −1 to 1 dB | −0.26 dB | tt | met |
| Gm linear range (10 %) | at least 400 mVpp | 215.9 mVpp | slow, 0 C | missed, pending |
| THD at 400 mVpp out | at most 2 % | 1.17 % | slow, 70 C | met |
| Output noise, 100 to 1250 Hz | at most 400 uVrms | 103.4 uVrms | fast, 70 C | met |
| OTA offset, 3 sigma of 30 samples | ±15 mV | 6.95 mV | tt | met |
| Supply current, IREF excluded | at most 1.5 uA | 0.444 uA | tt | met |
| OTA phase margin | at least 60 deg | 86.8 deg | slow, 0 C | met |
| Model centre frequency error | at most 3 % | not measured | | pending, no model yet |

The linear range of the OTA is the one binding row not met. Its analysis and attempts are in doc/notes/linear-range.md. Every open item is listed in signoff/pending, which CI prints.

## 4 Use

Two commands serve on a fresh machine:

```
make          # every bench at tt, then the results table
make check    # unit tests, then signoff run on signoff/ciegm.toml
```

`make sizing` prints the EKV sizing of the OTA and its offset budget. `python3 circuits/ota_gen.py` types out circuits/ota.spice and circuits/ota_f0.spice from the hand-written description in the script, and `make` runs it when the script changes.

## 5 Sign-off

The project needs the `signoff` command, which is installed on the project's machines and is not part of this repository. It runs the benches of signoff/ciegm.toml at every corner and judges each figure against the locked rows in signoff/ciegm.limits.toml. Only SIGNOFF PASS, the last line of `signoff run`, means signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## 6 Files

The repository is laid out as follows.

| Path | Contents |
|------|----------|
| circuits/ | one SPICE subcircuit a block: ota, ota_f0 (typed out by ota_gen.py), bias, buffer, biquad, channel |
| benches/ | ngspice decks, one a bench |
| ciegm/sizing.py | EKV sizing of the linearized OTA and its offset budget |
| ciegm/measure.py | linear range, THD, gain and band-pass measurements used by the benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, self-written cases and planted faults |
| doc/ | design review and design notes |
