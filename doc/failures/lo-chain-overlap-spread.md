# LO chain overlap spread over temperature

## What failed

On the redrawn core the two pairs conducted together for 14.8 % of the LO period at tt_1v80_27C and 21.9 % at ss_1v62_85C, and neither conducted for 8.6 % at ss_1v62_n40C (model bench, extracted core and bias block). The spread of about 30 % of the period over temperature is wider than a window of at most 10 % overlap at the slow hot corner with make-before-break at tt, and the overlap at the slow hot corner cost about 0.4 dB of the NF estimate there.

## Cause

The source rails' wiring was not the cause. Shortening each rail from 176 fF to 122 fF of extracted wiring moved the overlap at ss_1v62_85C from 21.9 % to 21.1 % and the gap at ss_1v62_n40C from 8.6 % to 9.4 %, because each rail also carries about 1 pF of the quad's gate-source capacitance. The spread comes from the first stage. A rail falls when the NOR's output rises through its series PMOS stack, which loses most of its overdrive at 1.62 V and -40 C, while the opposite edge starts with the NOR's NMOS. Runs of the rail transient with the chain's devices scaled one at a time on the extracted netlist showed that the stack's devices narrow the spread (the enable PMOS from 30 % to about 25 % at twice its width, and no further beyond that, and the lo PMOS to 22 % at 1.5 times, which the lo input's load does not allow), while the first-stage NMOS and the switch inverter shift both corners together and a stronger switch PMOS widens the spread.

## Fix

The enable PMOS is 11.5 times the lo PMOS (390 um), the first-stage NMOS is 0.34 of it and the lo PMOS is 34 um, so the lo input's gate load falls from 57.8 to 55.1 fF. The remaining spread is spent as a gap at ss_1v62_n40C, where the overlap costs noise least. The figures on the final core are in the design review's R18 and R25.
