# IIP3 model optimistic with the on-state coefficients

## What failed

The model's first IIP3 took the paper's third-order expression (Section II.C of the low-noise, high-linearity upconversion mixer paper) with g1, g2, g3 and Ro in the on state, and added the drain-side terms from the same state. At tt_1v80_27C it gave +15.0 dBm from the expression alone and +14.2 dBm with the drain side, on the core's schematic. The two-tone transients on the same schematic had given +13.0 dBm.

## Cause

The pairs spend about a sixth of each LO period in transition at tt, with their source rails between the rails. There the devices run at a lower overdrive, their g3 turns less negative and then positive, and the switch no longer holds the source, so the expression's terms differ from their on-state values. A transient of the core's schematic at tt with both gates held at static differential offsets of 20 to 80 mV by ideal sources (a diagnostic deck, not kept) gave the third order over the first order at the LO fundamental. With the drains held at vdd it was -0.51 + 0.24j per V², against -0.45 from the on-state expression and -0.50 - 0.06j with the coefficients taken along the cycle. With the tank in place it was -0.78 + 0.22j per V².

## Fix

The model sweeps a quad device's drain current over gate and drain voltage at each source voltage from -0.3 V to vdd + 0.3 V, fits the Taylor coefficients at each, and takes every term of the expression along the LO cycle at each pair's simulated source voltage, with the drain swing from the tank. At tt on the schematic this gave +13.8 dBm, with the g3 and Ro terms -0.28 and -0.22 per V² and the drain side -0.10 per V².

The part the DC sweeps cannot give is dynamic. With the drains held it shows as a quadrature term near +0.3 per V² (the source rails' charge at the LO's harmonics), and with the tank as about -0.17 per V² more in phase. Adding 1 pF to each source rail in the same diagnostic halved the quadrature term and moved the in-phase one by -0.04 per V², so the source rails' capacitance takes part, but it does not explain the whole.

On the extracted core (`make two-tone` at -16 dBm per tone against the model bench through `signoff sim`, both with the bias block and the coil as schematics), the model reads 0.81 dB above the transients at tt_1v80_27C (+13.53 against +12.72 dBm) and 0.19 dB above at ff_1v98_n40C (+12.10 against +11.91 dBm).
