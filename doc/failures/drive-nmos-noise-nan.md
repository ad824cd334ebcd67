# Noise model NaN in the first-stage NMOS

## What failed

With the first-stage NMOS of each LO chain at 13 um in two 6.5 um fingers, the model bench stopped at ff_1v98_n40C: the frozen-LO .noise run gave -nan for the channel noise of one finger of chain B's NMOS, whose drain sits near 0 V while pair A is on. The bench reads every contribution and fails on a value that is not a number, so no figure was written.

## Cause

The kit's noise model returns NaN for that device at that geometry and bias. The same run with the fingers at 6.25 um, nothing else changed, gave finite values everywhere.

## Fix

The first-stage NMOS is 11.5 um in two 5.75 um fingers, and the sizing script says why it stays off 6.5 um fingers.
