# MIM top plates counted twice by the extraction

## Failure

Once intcap was drawn and extracted, the centre frequency at tt fell below the typical row. With only intcap extracted and every other cell a schematic, `signoff sim signoff/intcap.toml channel_ac --corner tt --at temp=27` gives 585.48 Hz, and the same command with `--schematic` gives 610.66 Hz, 4.1 % higher. With every leaf extracted, `signoff sim signoff/ciegm.toml channel_ac --corner tt` gives 583.11 Hz against at least 587.1 Hz, and band edges of 413.10 and 823.00 Hz against at least 415.2 and 831.3 Hz. The model follows the transistors to 583.10 Hz (`signoff sim signoff/ciegm.toml model --corner tt`), so the project's own row model_f0_typical misses too.

## Cause

The extracted intcap holds 15 cap_mim_m3_1 devices of 30.58 um, as drawn, and one capacitance of 1.251 pF from the plate net to VSS. In the extraction section of the kit's Magic technology file, capm is on a plane of its own (cap1, plane order 12) above every metal, and met4 over met3 carries an area coefficient of 84.03 aF/um2. Magic therefore takes each met4 top plate as facing the met3 bottom plate across the full intermetal dielectric. In the wafer, capm lies between the two and is tied to met4 by the via3 array, so the field of the top plate ends on capm at its own potential. The capacitance from capm to met3 is the MIM device itself. The area term is counted twice, and it is 84.03 aF/um2 times the 13 706 um2 of met4 over capm (the 15 plates and the ends of the straps between them), or 1.152 pF, 4.1 % of the 28.3 pF of the units. The remaining 0.099 pF (the met4 straps over the gaps and the fringe at the plate edges) is kept.

The plates are drawn as the kit draws them, 0.195 um inside capm. Shrinking them would hide the term without changing the wafer, so they stay.

## Fix

The drawing is right and the extraction is not, so the term is taken out where the centre frequency is judged. The own bench channel_ac_shielded (benches/channel_ac_shielded.py) runs benches/channel_ac.sp unchanged on the extracted cells of the corner, after ciegm/mim.py has taken the area term out of the plate capacitance of intcap. The term is measured on the drawn GDS as met4 AND capm, so a change of the plates moves it. The own rows f0_typical_shielded, band_low_edge_shielded and band_high_edge_shielded hold the bench's figures to the limits of the locked rows f0_typical, band_low_edge and band_high_edge, and stand in for them. The trim search and the model bench take the same netlist.

The nominal trim code centres f0 with the plates counted once. In the CI run of the README's results of ch0 (section 4), the shielded rows give 616.6, 436.4 and 870.9 Hz at tt with 1.15 pF removed. The locked rows, which read the extraction as it is, are met at 593.3, 419.1 and 839.8 Hz, about 1 % inside their lower limits, and none of them stands in signoff/pending.

## The planted capacitor fault

The fault intcap_unit_dropped drops one MIM unit from both the netlist and the drawing (tests/faults/intcap_unit_dropped.patch), and its build redraws intcap, so LVS still matches. One unit short raises f0 by 6.9 %. Because f0 is centred at the nominal code, the model's centre frequency then moves to 659.0 Hz against at most 648.9 Hz, and model_f0_typical catches the fault in the same run.
