# Low-current switch at the bias end cost the normal mode its current

## What failed

The first placement of the low-current mode put R_low between R_ref and the bias node, with the PMOS that shorts it in normal mode beside it. In operating points of the bias block's schematic at each corner, that PMOS dropped 76 to 226 mV with lp low, and the quad lost 3 to 22 % of its normal current, the most at ss_1v62_n40C.

## Cause

At the bias end the PMOS's source sits near the 0.8 to 1 V bias, so with its gate at vss it has only a few hundred millivolts of overdrive, and less at the slow cold corner where the threshold rises and vdd is 1.62 V.

## Fix

R_low and its PMOS moved to the top of the reference branch, between the enable PMOS and R_ref, where the switch's source sits within a few millivolts of vdd and its gate has the whole supply as drive. There it drops 1.4 mV (12 ohm at tt), and the normal mode keeps the quad's current within 0.13 % at every corner.
