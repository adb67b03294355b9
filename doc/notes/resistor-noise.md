# Thermal noise of the res_high_po series resistor

Some poly resistor models of the kit are known to lose their noise in ngspice, which would leave the series resistors of the integrating capacitors out of the channel's `.noise` figure. One stack of the integrating capacitor (three res_high_po segments of w = 0.35 um, l = 113 um in series) was therefore fed from a noiseless 1 uA source to ground and simulated in ngspice 45 at tt, 27 C. The resistance was taken from the operating point, and `.noise` ran from 100 to 1250 Hz with the Sparse solver. The deck is tests/cases/noise/res_high_po_noise.sp, run by tests/test_resistor_noise.py.

The results are as follows.

| Figure | Value |
|--------|-------|
| Stack resistance, operating point | 340.2 kOhm |
| Output noise density, 100 to 1250 Hz | 75.09 nV/√Hz, flat |
| √(4kTR) at 300.15 K | 75.09 nV/√Hz |

The density agrees with √(4kTR) to better than 0.01 %, so res_high_po contributes its full thermal noise to `.noise`. The resistance is 8 % above 3 × 105 kOhm, because the model narrows the body by about 0.02 um and adds a head resistance of about 0.7 kOhm for each segment. Each segment is 113.4 kOhm at tt.
