# Analog ground at the edge of its window

## Failure

With VCM stepped below its nominal 0.45 V (`make vcm`, extracted cells, slow and fast at 0 and 70 C), the THD row failed at 0.40 V with 4.28 % at fast, 70 C, and the output level of the distortion run fell to 389.8 mVpp. At 0.35 V THD reached 10.1 %. Every row held at 0.45, 0.50 and 0.55 V.

## Cause

At 400 mVpp the trough of BP and LP lies 0.2 V below VCM. Once it falls under about 0.25 V the NMOS output mirrors of the OTAs leave saturation and the output current departs from its Gm(vid) value. The model's output-swing sweep shows the same knee, and its THD against level rises there as the transistors' does.

## Fix

None in the circuit. VCM is set by the preceding stage, so the datasheet gives the window that was measured, 0.45 to 0.55 V, and says that 0.50 V centres it (worst THD 0.59 %, worst linear range 629.7 mVpp at 0.50 V).
