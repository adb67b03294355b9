# Model THD against the transistors

## 1 Failure

The channel model gave more distortion than the transistors wherever the distortion is not set by the output compliance. Its THD came from `signoff sim signoff/ciegm.toml model --corner CORNER -j 2` at the commit that made VCM a deck parameter. The transistor THD came from `signoff sim signoff/ciegm.toml channel_thd --corner CORNER -j 2` (with `--at temp=27` at tt) and, at 200 and 300 mVpp, from `signoff sim sweeps/curves.toml channel_thd_level --corner tt --at out_mvpp=200,300 -j 2`, all on the extracted ota, ota_f0 and bias with the buffer schematic. Each corner was run at its own temperature, and the harmonics were taken over the last 10 periods of each record.

The figures at that commit are listed below.

| Corner | Level (mVpp) | Transistors, THD (%) | Transistors, HD2 (%) | Model, THD (%) | Model, HD2 (%) |
|--------|--------------|----------------------|----------------------|----------------|----------------|
| slow, 0 C | 400 | 0.187 | 0.103 | 0.348 | 0.308 |
| tt, 27 C | 200 | 0.133 | | 0.172 | 0.172 |
| tt, 27 C | 300 | 0.160 | | 0.200 | |
| tt, 27 C | 400 | 0.433 | 0.323 | 0.469 | |
| fast, 70 C | 400 | 1.106 | 0.986 | 1.158 | |

The excess is second harmonic. With the even part of every transfer curve removed, the model's HD2 at slow and 200 mVpp falls from 0.20 to 0.04 %, so it depends on how the even-order current of the cells reaches BP and LP.

## 2 Swing table

The output-swing table is swept with the non-inverting input driven and is reused for xq and xfb, whose input common mode moves the other way. A scratch copy of benches/model/swing.sp with 23 input levels (0.05 V apart within ±0.4 V), each cell driven from the input it uses in the biquad, was run with ngspice at slow, 0 C on the extracted cells of the model run. The model's THD at 400 mVpp moved from 0.348 % to 0.337 % with the finer table driven at inp, and to 0.339 % with each table driven from its own input. The table is therefore not the cause, and swing.sp keeps its nine levels and one drive.

## 3 Cause

### 3.1 Mirror poles that follow the signal

A scratch copy of channel_thd, run with ngspice at slow, 0 C on the same extracted cells and the buffer schematic, with a zero-volt source in series with each OTA output, recorded the current of every OTA inside the channel at 400 mVpp. Fed with the recorded IN, BP and LP, the model with one fixed lag gave the second harmonic of each current wrong by 36 to 58 pA, against measured harmonics of 29 to 201 pA.

Each cell alone, driven by a 0.2 V peak tone from the input it uses in the biquad with its output held at VCM, shows where the error arises. At 61.8 Hz the static curve through the fixed lag gives the second harmonic within 1 % in size and 6 degrees in phase. At 618 Hz it misses, as listed below for the runs at slow, 0 C.

| Cell, driven at | Measured HD2 current | Fixed lag | Mirror poles |
|-----------------|----------------------|-----------|--------------|
| ota, inp (xin) | 127.2 pA at −17.3° | 125.8 pA at −5.9° | 124.8 pA at −17.6° (split 0.42) |
| ota, inn (xq) | 51.3 pA at −141.2° | 37.3 pA at 174.1° | 55.8 pA at −146.2° (split 0.38) |
| ota_f0, inp (xlp) | 183.1 pA at −16.5° | 180.3 pA at −5.1° | 179.9 pA at −19.3° (split 0.38) |
| ota_f0, inn (xfb) | 69.6 pA at −138.1° | 49.3 pA at 174.9° | 69.4 pA at −147.4° (split 0.38) |

The pole of each mirror diode is its gm over its capacitance, and in weak inversion gm is proportional to the diode's current, which the signal swings by tens of percent. Branch a of the input pair feeds one NMOS diode (mda into mno), while branch b feeds an NMOS diode and then a PMOS diode (mdb, mnc, mpd into mpo). Because the two branches lag by different amounts, the modulation of their lags does not cancel at the output. To first order in the lag the output current is F − τ dF/dt + ΔT/(8 r i0) · d(F²)/dt, where F is the static curve, r the output mirror ratio, i0 the current of one branch at rest and ΔT the lag of branch b less that of branch a. The last term is a second harmonic in quadrature with the static one, which a fixed lag cannot give.

### 3.2 Input capacitance against voltage

A second scratch copy of channel_thd, at tt, 27 C and 200 mVpp, with zero-volt sources in series with the inputs of xq, xlp and xfb, showed a second harmonic of 9.5 pA in each input current, against 1.0 pA for a linear capacitor of the same value. At that level the OTA currents of the model with mirror poles are within 2 to 3 pA, so the input pins are the larger error there. The gate capacitance of the large input devices falls as the gate rises. At tt it is 981, 945 and 888 fF at −0.15, 0 and +0.15 V from VCM (benches/model/ac.sp), and the BP node carries two such pins.

## 4 Fix

Each OTA of the transient now carries its two input branches, a = (Itail − F/r)/2 and b = (Itail + F/r)/2 with Itail = 50 nA (two tail units) and r = 1 for ota and 1.4 for ota_f0. Branch a passes one pole and branch b two, and each pole τk scales as τk · (Itail/2)/i with its own current i. The poles are 2στ, 2στ and 2(1 − 2σ)τ, so their mean lag stays the τ fitted to the AC transadmittance. The split σ = 0.39 (MIRROR_SPLIT in ciegm/model.py) lies within the best fits of 0.36 to 0.42 for the four cells at slow, and the small-signal response uses the same three poles. The output stage (swing table or output conductance) now acts without lag, as it already did in the small-signal model, because no mirror lies between the output devices and OUT.

The AC deck measures every input pin 0.15 V below and above VCM as well, and the node capacitance at BP and LP follows c + slope · v + bend · v² in the transient.

benches/model/tone.sp is the tone run of section 3.1 at 618 Hz, and the model bench prints, for each cell, the error of the second harmonic of the model and of a fixed lag (tone_h2_error_CELL_pct and tone_h2_error_CELL_fixed_lag_pct).

## 5 Results

The model bench was run as `signoff sim signoff/ciegm.toml model --corner CORNER -j 2` at tt, slow and fast, and the transistor figures are those of section 1. Both are at the corner's own temperature, and the model's levels below 400 mVpp were evaluated on the block files of the same runs.

| Corner | Level (mVpp) | Transistors (%) | Model before (%) | Model after (%) | After against transistors |
|--------|--------------|-----------------|------------------|-----------------|---------------------------|
| tt, 27 C | 200 | 0.133 | 0.172 | 0.148 | +11 % |
| tt, 27 C | 300 | 0.160 | 0.200 | 0.153 | −4 % |
| tt, 27 C | 400 | 0.433 | 0.469 | 0.437 | +1 % |
| slow, 0 C | 400 | 0.187 | 0.348 | 0.176 | −6 % |
| fast, 70 C | 400 | 1.106 | 1.158 | 1.166 | +5 % |

Each part of the fix moves the THD at 400 mVpp as listed below, from the same runs.

| Corner | Before | Output stage without lag | With mirror poles | With mirror poles and pin capacitance |
|--------|--------|--------------------------|-------------------|---------------------------------------|
| tt | 0.469 | 0.442 | 0.408 | 0.437 |
| slow | 0.348 | 0.314 | 0.224 | 0.176 |
| fast | 1.158 | 1.136 | 1.123 | 1.166 |

The error of each cell's second harmonic under the tone run falls from 20 to 73 % with a fixed lag to 4 to 20 % at slow, and from 19 to 38 % to 5 to 11 % at tt and fast. The centre frequency of the model now lies within 0.01 % of the transistors' at every corner (0.0038 % at tt, 0.010 % at slow and 0.0012 % at fast) and its Q within 0.02 %.

The model keeps a linear buffer. In the in-situ run at slow, HD2 was 0.058 % at BP and 0.103 % at OUT, so part of the remaining difference at slow lies in the PMOS follower.

## After the NMOS mirrors were resized

The split of the mirror lag was fitted to tone runs of the cells whose NMOS mirrors ran at IC 9. With the mirrors at IC 2.3 on 2.5 times the area (doc/notes/tuning-headroom.md), the model's THD at 400 mVpp reads 0.395 % against 0.306 % at tt, 27 C, 0.300 against 0.277 % at slow, 0 C and 0.379 against 0.289 % at fast, 70 C (model bench of the CI run that the README gives, and the thd row and one `signoff sim` at tt, 27 C on the same cells). The error of each cell's second harmonic under the tone run is now 4 to 20 % at tt and fast and 13 to 46 % at slow, against 4 to 20 % at slow before. Its centre frequency still lies within 0.024 % of the transistors'. The split was not refitted, and no row bounds the model's THD, so the figure stands as a known error of the model.
