# Low-current power deck found no operating point at the fast cold corner

## What failed

The low bench's supply-power deck, with lp high at ff_1v98_n40C, stopped on "source stepping failed". The spice3 gmin and source steps both failed, and ngspice fell back to a pseudo-transient operating point that ended before the gates' 1.5 Mohm and 20 pF had settled: it held the gates near 0.27 V and the quad at 62 nA.

## Cause

The fixed spice3 stepping does not converge on that netlist at that corner with R_low in the reference branch. The same deck with lp low converged at once.

## Fix

The power deck asks for ngspice's dynamic gmin and source stepping (a step count of 1 selects them). The operating point then converges directly, with the quad at 2.08 mA per device, half the 4.2 mA that the deck gives with lp low. A failure of the dynamic stepping still fails the bench.
