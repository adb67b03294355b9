# Output current sign in ota_dc

## Failure

The first run of ota_dc gave Gm(0) = −73 nS and the linear-range measurement refused it.

## Cause

The bench read the output current as −i(vhold). ngspice gives the current of a voltage source as the current flowing into its positive node, which is the current that the OTA delivers into OUT.

## Fix

The bench reads i(vhold) directly. The measurement keeps refusing a negative Gm(0), which is how the slip was found.
