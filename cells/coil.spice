* coil
* The kit has no inductor model, so the centre-tapped coil is a lumped model and is never drawn.
.subckt coil out_p out_n ct vss
L1 ct tap_p 2.5n $ half of 8 nH across with k 0.6
L2 tap_n ct 2.5n $ wound so that the differential current aids
K1 L1 L2 0.6
R1 tap_p out_p 7.67 $ Q 8 at 2.44 GHz over 8 nH across
R2 tap_n out_n 7.67
C1 out_p vss 50f $ winding to substrate
C2 out_n vss 50f
.ends coil
