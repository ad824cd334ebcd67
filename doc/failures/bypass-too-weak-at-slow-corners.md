# Gate-resistor bypass too weak at the slow corners

## What failed

The signoff run of 2026-12-24 (schematic) failed the specification's bias_startup row at ss_1v62_85C and ss_1v62_n40C. At the end of the bypass pulse the quad gates were still 2.3 % short of the bias node, so the bench's settling measure found no time at which they stayed within 1 %.

## Cause

The bypass transmission gates were 2 um devices. At 1.62 V and the slow process they are about 22 kohm, which with the 20 pF coupling capacitor gives a time constant near 0.44 us. The RC-timed pulse lasts about 1.4 us at that corner, a little over three time constants, so the gates were left short and then crept up through the 1.5 Mohm gate resistors.

## Fix

Each bypass device is now 8 um wide in two fingers, a quarter of the resistance. A startup run at ss_1v62_85C with the new size settled the fast node in 584 ns and the slow node in 3132 ns, inside the row's 5 us. The larger devices inject more charge when the pulse ends, still under 0.5 mV on 20 pF.
