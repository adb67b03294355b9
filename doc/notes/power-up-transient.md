# Power-up transient with the extracted cells

## Failure

With the drawn ota, ota_f0 and bias extracted into the channel, channel_tran had not finished after 30 minutes at tt in `signoff run`, so the centre_gain_transient and supply_current rows gave no value. Run alone, the deck stepped at a few nanoseconds for the first microseconds of the supply ramp, and the same deck with a constant supply ran at its usual pace.

## Cause

The deck took an operating point at 0 V supply with the reference current already sinking 100 nA, then ramped the supply. At 0 V every device is off, and the extracted cells add coupling capacitance between nets that nothing else holds, so the first steps of the ramp are taken on a nearly floating circuit, where the truncation error forces the step down to nanoseconds. The schematic, with fewer and grounded capacitances, came through the same ramp.

## Fix

The transient starts with every node at 0 V (`uic`), and the reference current and the analog ground rise with the supply over the same 100 us, as they would from a real reference and a preceding stage. The tone starts at 10 ms, the idle current is averaged from 6 to 10 ms, and the gain is taken over the last 10 of 20 periods with a 20 us step limit, which is 80 points a period. channel_tran then takes 194 s at tt with the extracted cells (`signoff sim signoff/ciegm.toml channel_tran --corner tt`).
