# Model stopped at a node capacitance below zero

## Failure

Once the input wells sat on their sources, the model bench stopped at tt with "node capacitance falls to zero at this swing" (`signoff sim signoff/ciegm.toml model --corner tt`), so the rows model_f0_typical, model_f0_error and model_dynamic_range had no value.

## Cause

The model gives each node a pin capacitance that follows its voltage, c + slope·v + bend·v², fitted from the pins at VCM and 0.15 V either side (ciegm/blocks.py). With the wells on the sources one ota input reads 711, 665 and 558 fF at −0.15, 0 and +0.15 V, a steeper slope and bend than before. The search for the level of 2 % THD runs the tone up to 1.2 Vpp, where the parabola takes LP's pin below zero and the node capacitance with it. No gate capacitance is negative, so the law had been taken outside the span it was fitted on.

## Fix

The change of the pins' capacitance is held to their own capacitance at VCM, so the node keeps the rest of its capacitance at any swing and a swing that raises the pins is taken whole (ciegm/model.py, with a test in tests/test_model.py for both signs of the swing). At tt the model then gave f0 617.8 Hz against 617.75 Hz from the transistors, 0.32 % THD at 400 mVpp, 2 % THD at 734 mVpp and a dynamic range of 68.5 dB.
