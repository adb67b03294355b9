# Model output beyond its swing table

## Failure

With VCM at 0.50 V the model bench stopped at slow in `signoff run signoff/ciegm.toml` with "output of -0.520 V lies beyond the swing table (-0.500 to 0.900 V)", so model_f0_error and the stretch row model_dynamic_range had no value there. The same bench ran at tt and fast, and at slow with VCM at 0.45 V.

## Cause

The 2 % THD search brackets its root with a 1.2 Vpp output. At that level the troughs of BP drive the output stages into the knee at ground, and the integration of the nonlinear state equations overshoots the knee by about 20 mV. The swing deck ramped the output from ground upward, so the table ended exactly where the overshoot began.

## Fix

benches/model/swing.sp ramps the output from 0.1 V below ground. The table then runs from -0.60 V about VCM at 0.50 V, and the bench at slow gives the 2 % THD level and a dynamic range of 68.7 dB (`signoff sim signoff/ciegm.toml model --corner slow`).
