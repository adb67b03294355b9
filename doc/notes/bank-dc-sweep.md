# Model sweeps of the lower channels' OTAs stopped at large inputs

## Failure

The model bench's dc deck ramps the differential input of each OTA from −0.8 to +0.8 V. On ch1's OTAs at tt the transient stopped at +0.72 V with "Timestep too small", and on ch2's at +0.61 V. The swing deck, which steps the input by 0.2 V in 2 ms from −0.8 V, stopped on ch2's OTAs at the first step.

## Cause

At those inputs one branch of the input stage is cut off, and its long series stacks leave internal nodes held by almost no current. The lower channels' stacks are 2 and 4 times as long at 1/2 and 1/4 of the current, so the nodes are slower and the solver's step collapses earlier. In the channel the OTA inputs stay within about ±0.3 V at 400 mVpp out, so no bench of a row reaches these inputs.

## Fix

The lower channels' model is a small-signal one (`python3 -m benches.model --small-signal ch1 ch2`): its dc deck takes `.param span=0.5`, which the bench sets in place of ch0's 0.8 V, and it runs no swing, noise or tone deck. The output stages are then the conductances of the AC run. The centre frequency of that model lies within 0.28 % (ch1) and 0.61 % (ch2) of the transistors' at tt (bank_model). ch0's model is unchanged.
