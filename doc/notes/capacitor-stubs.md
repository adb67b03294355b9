# BP shorted to LP at the capacitor pins

## Failure

The first wiring of the channel macro failed LVS (`signoff extract signoff/channel.toml channel`) with one net fewer in the layout than in the schematic. BP and LP had merged into one net.

## Cause

C1 sat over the left column and C2, mirrored, over the right one, so that each TOP pin faced the middle channel. Mirroring put both pins at the same height. In the middle channel the LP trunk lies left of the BP trunk, because xlp (left) and xfb (right) have their outputs at one height and must reach LP and BP without crossing. C1's stub from the left then ran past the LP trunk to BP, and C2's stub from the right ran past the BP trunk to LP, and the two met2 stubs overlapped between the trunks.

## Fix

C2 (LP) is placed over the left column and C1 (BP), mirrored, over the right one. Each stub now ends at the nearer trunk and the two no longer meet. The pair stays symmetric about the middle channel. The macro then matched its schematic and passed both DRC decks.
