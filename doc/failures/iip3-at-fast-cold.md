# IIP3 short at the fast cold corner with a short quad

## What failed

With the quad in nfet_01v8_lvt at 120/0.35 um (32 fingers), the two-tone transient (`make two-tone`, schematic, tones at 9.5 and 10.5 MHz, -16 dBm per tone) gave an IIP3 of +6.9 dBm at ff_1v98_n40C. That meets the specification's +5 dBm row by only 1.9 dB, and the design keeps at least 3 dB there.

## Cause

At ff_1v98_n40C the bias, set from vdd through R_ref, runs each device near 4.8 mA, so the gain is highest (13.5 dB) and the drains swing most. The output conductance and drain-induced barrier lowering of a 0.35 um device then add third order from the drain side. The same run at tt gave +10.4 dBm.

## What was tried

Each run below changed only the named part, on a copy of the cells, with the same target at ff_1v98_n40C and -16 dBm per tone. R_ref was fitted again each time for 3.0 mA at tt.

| Change | IIP3 at ff_1v98_n40C |
|---|---|
| none (120/0.35 um) | +6.9 dBm |
| constant-gm bias (beta multiplier on the replica, res_high_po source resistor) | +7.2 dBm |
| quad 160/0.5 um, 40 fingers | +8.7 dBm |
| quad 192/0.6 um, 48 fingers | +10.8 dBm |
| quad 224/0.75 um, 56 fingers | +11.3 dBm |

The constant-gm bias barely helped, because res_high_po runs 15 % low at the fast corner, which raises gm there by about as much as the supply did.

## Fix

The quad is 168/0.6 um in 48 fingers of 3.5 um (gm 20 mS at 3 mA by the tables), and the replica's switch copy takes the same 1/48 share of the switch as the replica takes of the pair. The LO chain was retuned for the heavier source rails. `make two-tone`, on the core's schematic with no wiring, then gave +11.9 dBm at ff_1v98_n40C and +13.0 dBm at tt, with IM3 slopes of 2.9 to 3.0 dB/dB between -16 and -10 dBm.
