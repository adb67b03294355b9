# Centre frequency out of reach at slow, 70 C

## Failure

At slow, 70 C (ss, 1.7 V, passives high) the centre frequency cannot be brought to 618 Hz by raising IREF. In `make integration` (doc/integration.md, section 7, extracted ota, ota_f0 and bias with the buffer schematic, VCM 0.50 V) f0 rises from 487.1 Hz at 100 nA to 577.9 Hz at 150 nA, then falls to 568.7 Hz at 180 nA, while Q falls from 1.408 to 1.278. At fast, 0 C the same bench reaches 618 Hz at 74.2 nA, so the spread of f0 at 100 nA can be trimmed from above but not from below.

## Cause

The OTAs run out of headroom at 1.7 V once their bias current rises by half. The runs below, on the same views, change one condition at a time at slow, 70 C.

| Condition | f0 at 140 nA (Hz) | f0 at 180 nA (Hz) | Q at 180 nA |
|-----------|-------------------|-------------------|-------------|
| VDD 1.7 V, VCM 0.50 V | 575.5 | 568.7 | 1.278 |
| VDD 1.7 V, VCM 0.45 V | 575.2 | 558.8 | 1.196 |
| VDD 1.7 V, VCM 0.55 V | 585.3 | 592.5 | 1.311 |
| VDD 1.8 V, VCM 0.50 V | 599.6 | 668.8 | 1.353 |

They were made with the following commands.

```
signoff sim sweeps/integration.toml channel_iref --corner slow --at temp=70 --at vcm=0.45,0.55 --at iref=140n,180n -j 2 --out build/headroom/vcm
signoff sim sweeps/integration.toml channel_iref --corner slow --at temp=70 --at vdd=1.8 --at iref=140n,180n -j 2 --out build/headroom/vdd
```

With 0.1 V more supply f0 keeps rising with IREF, so the limit is headroom at 1.7 V. VCM moves it as well. At 0.55 V f0 and Q are higher and at 0.45 V lower, with the centre gain at −1.40 dB at 180 nA, although a higher VCM leaves less room for the tails. This points at the output side, where the NMOS output mirrors hold BP and LP at VCM above ground and their overdrive grows with the current. Which device leaves saturation first has not been isolated.

## Fix

None in the circuit yet. The channel can be trimmed to 618 Hz at every corner only if the OTAs gain headroom at 1.7 V and raised current (lower overdrive in the output mirrors), or if f0 at slow, 70 C rises by about 7 % at the current that they can carry now. Until then, IREF trims f0 down to 618 Hz at fast, 0 C, and at slow, 70 C the best that it gives is 578 Hz, 6.5 % below 618 Hz.
