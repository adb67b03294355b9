# MIM top plates counted twice by the extraction

## Failure

Once intcap was drawn and extracted, the centre frequency at tt fell below the typical row. With only intcap extracted and every other cell a schematic, `signoff sim signoff/intcap.toml channel_ac --corner tt --at temp=27` gives 585.48 Hz, and the same command with `--schematic` gives 610.66 Hz, 4.1 % higher. With every leaf extracted, `signoff sim signoff/ciegm.toml channel_ac --corner tt` gives 583.11 Hz against at least 587.1 Hz, and band edges of 413.10 and 823.00 Hz against at least 415.2 and 831.3 Hz. The model follows the transistors to 583.10 Hz (`signoff sim signoff/ciegm.toml model --corner tt`), so the project's own row model_f0_typical misses too.

## Cause

The extracted intcap holds 15 cap_mim_m3_1 devices of 30.58 um, as drawn, and one capacitance of 1.251 pF from the plate net to VSS. In the extraction section of the kit's Magic technology file, capm is on a plane of its own (cap1, plane order 12) above every metal, and met4 over met3 carries an area coefficient of 84.03 aF/um2. Magic therefore takes each met4 top plate as facing the met3 bottom plate across the full intermetal dielectric. In the wafer, capm lies between the two and is tied to met4 by the via3 array, so the field of the top plate ends on capm at its own potential. The capacitance from capm to met3 is the MIM device itself. The area term is counted twice, and it is 84.03 aF/um2 times the 13 706 um2 of met4 over capm (the 15 plates and the ends of the straps between them), or 1.152 pF, 4.1 % of the 28.3 pF of the units. The remaining 0.099 pF (the met4 straps over the gaps and the fringe at the plate edges) is kept.

The plates are drawn as the kit draws them, 0.195 um inside capm. Shrinking them would hide the term without changing the wafer, so they stay.

## Fix

The drawing is right and the extraction is not, so the locked rows f0_typical, band_low_edge and band_high_edge and the own row model_f0_typical stand in signoff/pending with reasons that begin with "tool:". The own bench channel_ac_shielded (benches/channel_ac_shielded.py) stands in for them. It runs benches/channel_ac.sp unchanged on the same extracted cells of the corner, after ciegm/mim.py has taken the area term out of the plate capacitance of intcap. The term is measured on the drawn GDS as met4 AND capm, so a change of the plates moves it. The bench prints the capacitance removed and the channel_ac figures, and the own rows f0_typical_shielded, band_low_edge_shielded and band_high_edge_shielded hold them to the limits of the locked rows. At tt they give 605.92, 429.97 and 853.77 Hz, with 1151.7 fF removed.

The model is left on the extracted netlist as signoff simulates it, so its agreement with the transistors is measured on one view.

## The planted capacitor fault

The model-moving fault drops one MIM unit from both the netlist and the drawing (tests/faults/intcap_unit_dropped.patch), and its build redraws intcap, so LVS still matches and the model's centre frequency moves. It is not caught. Without the fault, model_f0_typical already fails through the double count, so the fault cannot turn it from pass to fail. With the fault applied to a copy of the tree and the layout redrawn, `signoff sim signoff/ciegm.toml channel_ac_shielded channel_ac --corner tt` gives 647.54 Hz with the plates counted once and 623.23 Hz as extracted, both inside the 648.9 Hz bound. One unit short raises f0 by 6.9 %, and f0 sits 2 % below 618 Hz, so the fault lands inside the 5 % window whichever way the plates are counted. Before intcap was drawn it was caught by 0.5 Hz. The fault stands in signoff/pending and will be caught once the trim's nominal code centres f0 at 618 Hz.
