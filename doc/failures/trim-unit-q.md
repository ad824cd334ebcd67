# Trim units with a low Q

## What failed

The trim bank's switch was sized for the LSB alone, 15/0.15 um, while its cell gave the unit a Q of at least 40. An AC run of one unit at 2.44 GHz with the switch on (two 7.5 um MIMs, terminals on vss through 50 kohm, gate at vdd) gave a Q of 21 at tt_1v80_27C and 14 at ss_1v62_85C. With the terminals on the new 0.2 V low level the Q at ss_1v62_85C fell to 10. At code 4 the four conducting units carry nearly half of the tank's capacitance, so they loaded the coil's Q of 8 by about a fifth, and in a design run on the landed extraction with the cascodes patched in, code 0 (every switch open, its resonance 4 % above the LO, with a 7.5 um fixed pair) converted 10.61 dB at tt against 9.78 dB at code 4 (tuned to 2.44 GHz with a 4 um fixed pair, four units on).

## Cause

`make size` checked the LSB of the MIM pair against the switch's off-state capacitance, but never simulated the unit's loss, so the Q in the cell's comment was never verified.

## Fix

`make size` now runs the unit at ss_1v62_85C with its terminals on the low level for a range of switch widths, each with the MIM side that keeps the 52 fF LSB, and takes the narrowest switch whose Q is at least 40. The switch is drawn in 6.5 um fingers, which keeps the extracted netlist short, and the run gives 52/0.15 um in 8 fingers with 7.95 um MIMs, Q 46.8. In a design run on the landed extraction with the cascodes and the bank's new switch patched in (conversion bench, bias block as a schematic) the gain rose to 10.64 dB at tt and 7.75 dB at ss_1v62_85C, against 9.78 and 6.41 dB with the old switch at the same cascodes. The signoff run of the redrawn core gives 10.80 dB at tt and 7.97 dB at ss_1v62_85C.
