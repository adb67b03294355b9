# Systematic offset of ota_f0 from its 7:5 PMOS mirror

## Failure

With the cascodes in place and no mismatch, ota_f0 in unity-gain feedback at tt, 27 C sat 1.81 mV above VCM, where ota sat 0.14 mV above it. ota_f0_ch1 carried 1.24 mV. Over 30 samples this moved ota_f0's 3 sigma about the mean to 12.5 mV, against about 9.5 mV for its random part alone.

## Cause

The output ratio of ota_f0 is set by segment counts: mpd is 7 segments and mpo 5, mda 14 and mno 10. The device currents of the operating point gave mno/mda = 1.3999 but mpo/mpd = 1.4085. A 5-segment and a 7-segment stack of pfet_01v8 (w 0.76, l 19.09 um) at one gate voltage give 1.4085 at 1.08 V and 1.4087 at 0.5 V on the drain, and 1.4082 to 1.4093 at every corner and temperature, so the drain voltage is not the cause. The standard PMOS model passes the current of a stack about 2 um shorter than its segments add up to, which weighs more on the shorter stack. The error falls with the current, so it is smaller in the lower channels.

## Fix

The drain voltages of the mirrors were weighed first. Moving the output's drain voltage by 100 mV (VCM from 0.45 to 0.55 V) moved the systematic offset by only 0.58 mV, so the 1.8 mV would have needed about 0.3 V. The segments of mpo are lengthened instead, by the amount that nulls the systematic offset of each channel's ota_f0 at tt, 27 C: 19.21 um in ch0, 19.17 um in ch1 and 19.13 um in ch2, against 19.09 um for mpd (OUTPUT_SEGMENT in ciegm/cells.py). The systematic offset of ota_f0 fell from 1.81 to −0.09 mV. The drawn ota_f0 centres each PMOS unit in a slot of the longer length, so the arrays keep their pitch.
