# Device voltages above the supply at the fast cold corner

## What failed

The device-voltage bench (`signoff sim signoff/sacupmixer.toml stress --corner ff_1v98_n40C`, extracted core and bias block, coil as a schematic, 0.1 V peak at 10 MHz, trim code 5) probed every MOS of the mixer before the cascodes and the bank's new bias were added. Its worst voltage for each kind of device on the output swing was:

| Device | Peak | Pair |
|---|---|---|
| trim bank switch, off (trim1 low) | 2.303 V | gate-source, over a grounded gate |
| quad, nfet_01v8_lvt 3.5/0.6 um a finger | 2.302 V | drain-source, while it conducts |

The bank's on switches (trim0 and trim2 high) held a junction forward biased by 0.092 V. Every other MOS stayed within 2.033 V, the highest being the LO chains' enable inverters and their en PMOS at the LO edges. Both swing-carrying figures exceed the 1.98 V supply and the 1.95 V that the SkyWater SKY130 PDK documentation (Device Details, the 1.8V NMOS FET pages) gives for the 1.8 V devices.

## Cause

The quad's drains were the outputs, so a conducting device held the tank's swing above vdd across its channel. The bank's switch terminals were held at vdd through 50 kohm while off and at vss while on, so the MIMs carried the swing above vdd over a grounded gate, and the outputs' common-mode dip at twice the LO below vss under a gate at vdd.

## Fix

A cascode on each output holds the quad's drains a Vgs below vdd, and the bank's switch terminals are held at mid-supply while off and about 0.2 V above vss while on, both from one divider. The figures after the fix are in the README's device-voltage table.
