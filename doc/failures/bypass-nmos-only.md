# Gate-resistor bypass left the gates short

## What failed

In the first start-up run (`signoff sim`, schematic) the gate nodes stopped about 2 % below the bias node at the end of the bypass pulse, and then crept up through the 1.5 Mohm gate resistors with their 30 us time constant. Settling to 1 % of the final value took far longer than the 5 us that the specification's bias_startup row allows.

## Cause

The bypass was an NMOS alone. With its gate at vdd and its source near the 1 V bias, it had only about one threshold of overdrive left, so it turned off before the gates reached the bias.

## Fix

Each bypass is now a transmission gate, a 2 um NMOS beside a 2 um PMOS driven by the inverted pulse. The PMOS carries the last 100 mV of the charge. Both stay small, so their charge injection is near 0.1 mV on the 20 pF coupling capacitor. The start-up bench then settled within 1 % well inside the limit.
