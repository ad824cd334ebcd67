# Trim units with a low Q

## What failed

The trim bank's switch was sized for the LSB alone, 15/0.15 um, while its cell gave the unit a Q of at least 40. An AC run of one unit at 2.44 GHz with the switch on (two 7.5 um MIMs, terminals on vss through 50 kohm, gate at vdd) gave a Q of 21 at tt_1v80_27C and 14 at ss_1v62_85C. With the terminals on the new 0.2 V low level the Q at ss_1v62_85C fell to 10. At code 4 the four conducting units carry nearly half of the tank's capacitance, so they loaded the coil's Q of 8 by about a fifth, and code 0, with every switch open, converted 0.8 dB more than code 4 at tt in a run on the landed extraction with the cascodes patched in.

## Cause

`make size` checked the LSB of the MIM pair against the switch's off-state capacitance, but never simulated the unit's loss, so the Q in the cell's comment was never verified.

## Fix

`make size` now runs the unit at ss_1v62_85C with its terminals on the low level for a range of switch widths, each with the MIM side that keeps the 52 fF LSB, and takes the narrowest switch whose Q is at least 40. That is 51/0.15 um in 34 fingers with 7.95 um MIMs (Q 42.6 in the sizing run). On the patched extraction the gain at code 3 rose to 10.64 dB at tt and 7.75 dB at ss_1v62_85C, against 9.78 and 6.41 dB with the old switch.
