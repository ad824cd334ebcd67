# LO chain too slow to switch the quad

## What failed

The first conversion run at tt (1.8 V, 27 C, code 4; `signoff sim`, schematic) gave −3.2 dB of conversion gain and 5.1 mW of supply power, against 8.2 dB and about 20 mW expected. The source nodes moved as slow triangles. cs reached only 0.16 V at its lowest, and cs_a and cs_b crossed near 1.5 V, where both pairs are cut off.

## Cause

The first values in the sizes file gave a 4 um first-stage NMOS and 8 um PMOS into a 48 um switch NMOS and a 24 um PMOS. The first stage's series PMOS pull-up was far too weak for that load, so drive rose slowly and cs fell late, and cs rose faster than it fell. The 48 um switch also gave 18 ohm of Ro at tt, against the 10 ohm budget.

## Fix

The switch NMOS is 128 um (6.4 ohm at tt with the pair's 6 mA) and its PMOS a quarter of that, so cs falls fast and rises slowly. The lo-side PMOS of the first stage is 32 um and its NMOS 6 um, and the en_b PMOS in series takes its own 48 um size, off the lo input. cs now swings from 0.04 V to 1.7 V and the two cs nodes cross near 0.1 V, so the pairs make before they break. The same run then gave 10.4 dB and 18.3 mW.
