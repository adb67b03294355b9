# Estimated wire loads against the drawn channel

Before the buffer, intcap and the channel macro were drawn, the schematics carried estimated wire loads: 30 fF at BP and 20 fF at LP in biquad.spice, and 5 fF at the buffer input and 10 fF at OUT in buffer.spice. The drawn cells replace them. The buffer netlist is now typed out by circuits/core_gen.py without them, and the two in biquad.spice were removed because LVS of the macro would refuse them.

The table compares each estimate with the extraction. The channel's figure is the sum of every capacitance that names the net in the flat extraction of the macro (`signoff extract signoff/channel.toml channel`, capacitance only). The cells' figure is the same sum over each leaf's own extraction at its pins on that net (`signoff extract` of ota.toml, ota_f0.toml, bias.toml, buffer.toml and intcap.toml). The difference is what the macro's wiring adds. Every figure is from the extracted layout of the first drawn macro, before the trim and the resized mirrors.

| Net | Estimate (fF) | Cells, extracted (fF) | Channel, extracted (fF) | Wiring of the macro (fF) |
|-----|---------------|-----------------------|-------------------------|--------------------------|
| BP  | 30 + 5 (buffer input) | 349.4 | 452.0 | 102.6 |
| LP  | 20            | 167.5 | 232.2 | 64.7 |
| OUT | 10            | 17.8  | 21.2  | 3.4 |
| IN  | none          | 130.7 | 170.3 | 39.6 |
| VCM | none          | 510.9 | 638.1 | 127.2 |
| IREF | none         | 537.6 | 678.9 | 141.3 |

The macro's wiring at BP and LP is three times the estimate, because BP reaches both side channels through a met4 bar across the macro and LP runs the height of the middle channel to C2. Against the 30 pF at each node (28.3 pF of MIM and about 2 pF of OTA pins, as the model reads them) it is 0.35 % at BP and 0.2 % at LP, so the centre frequency moves by about 0.3 %. At tt and 0 C channel_ac gives 620.27 Hz on the extracted macro (signoff/channel.toml) and 621.91 Hz on the extracted leaves alone (signoff/ciegm.toml), 0.26 % apart.

signoff/ciegm.toml simulates the extracted leaves with no wiring between them, so its rows lack these few tenths of a percent. signoff/channel.toml simulates the whole drawn channel and holds the centre frequency at every corner with them.

On the resized and trimmed cells of the CI run that the README gives, channel_ac at tt and 0 C gives 630.85 Hz on the extracted macro and 632.82 Hz on the extracted leaves alone, 0.31 % apart.
