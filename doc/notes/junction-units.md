# Junction areas lost to the kit's scale

## Failure

The extracted OTA gave the same centre frequency as the schematic, yet the channel's power-up transient slowed to nanosecond steps with the extracted cells and not with the schematic. The extracted netlist carried drain and source areas such as ad=0.2432 with no suffix, where the schematic carried ad=0.2436p.

## Cause

The kit's continuous models set `.option scale=1.0u`, which multiplies every instance length by 1e-6 and every area by 1e-12. Written as ad=0.2436p and pd=2.26u, the schematic's junctions became 2.4e-25 m² and 2.3e-12 m, so every schematic had run with no junction capacitance at all. The extraction writes areas in um² and perimeters in um, which the scale turns into the intended values.

## Fix

circuits/core_gen.py and circuits/buffer.spice now give ad and as in um² and pd and ps in um, without a suffix, as the kit expects. The schematic and the extracted cells then carry the same junctions.
