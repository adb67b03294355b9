# Linear range of the OTA input stage

## Failure

The first cut of the OTA, with M1 at an inversion coefficient of about 3 and a diffusor ratio r = 3, kept Gm within 10 % over only 173 mVpp at tt, 27 C, against the 400 mVpp of the gm_linear_range row. Sweeps of the ota_dc deck with r from 2 to 35 moved the range by less than 15 mVpp.

## Cause

The diffusors share gate and source with the input devices, so at balance they sit at the same normalized inversion level as M1, with zero drain-source voltage. The EKV solution of the four devices (ciegm/sizing.py) gives K = gm1/Gm = 1 + r exactly at every inversion level, and a Gm(vid) curve whose shape depends on the inversion coefficient of M1 alone. The range grows roughly as n·UT·√IC, and r only scales Gm. The closed form of the reference paper (A simple approach to the design, fabrication and characterization of a linearized OTA for low-power applications, Section II) takes M2 as biased at M1's current, which this circuit does not do.

## Attempts

The attempts are listed in order. Attempts 1 and 2 and the present design are `signoff run` or `signoff sim` results on the schematic. The first cut and attempt 3 were ngspice sweeps of the ota_dc deck at tt and ss with the kit's continuous models, run outside the sign-off.

| Attempt | Change | Worst range | Where |
|---------|--------|-------------|-------|
| first cut | IC 3, r = 3, VCM 0.57 V | 173 mVpp | tt, 27 C |
| 1 | M1 raised to IC 11 (0.88 × 144 um), r = 0.73, VCM 0.45 V | 199.8 mVpp | slow, 0 C |
| 2 | VCM lowered to 0.40 V to free the top of the input window | 231.2 mVpp | slow, 0 C |
| 3 | sizing script at IC 21 (0.60 × 203 um), r = 0.18 | 161 mVpp | ss, 1.7 V, 0 C |
| present | sizing script at IC 11 (0.85 × 143 um), r = 0.62, VCM 0.45 V | 215.9 mVpp | slow, 0 C |

Attempt 2 was withdrawn because THD at tt, 70 C rose from 1.0 % to 3.7 %, since the NMOS output devices leave saturation at the bottom of a 0.2 V swing. Attempt 3 loses the top of the input window at 1.7 V, where the larger source-gate voltage of M1 leaves the tails no headroom.

## Fix

None yet, so the row stays in signoff/pending with its best figure of 215.9 mVpp. The channel still meets the THD row (1.17 % worst), because the input and damping OTAs see equal swings and their errors cancel at the centre frequency. A wider range needs a change of the input stage, such as resistive source degeneration in place of or beside the diffusors, which changes the architecture and needs its own review.
