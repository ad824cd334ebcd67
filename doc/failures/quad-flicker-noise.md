# Quad flicker noise set the noise figure

## What failed

The first cut had its quad in nfet_01v8 (112/0.35 um, 32 fingers). Its noise figure was never measured until the model bench existed. Run on the first cut's cells (`signoff sim signoff/sacupmixer.toml model`, schematic, the model bench applied to the first cut's commit), it gave an SSB NF estimate of 19.7 dB at a 1 MHz offset at tt_1v80_27C and 20.3 dB at ss_1v62_85C, against the specification's 15 dB. At 10 MHz it was 14.1 dB at tt.

## Cause

The quad's flicker noise sits at the baseband offset and is converted like the signal. In the frozen-LO run at 1 MHz it was 150 times the source's noise at tt, so even at half weight (a square LO) it made up 78 of a noise factor near 94. The NF expression of the switched-transconductor paper counts white noise only, so the plan's budget had no term for it.

## Fix

The quad and its bias replica are now the kit's nfet_01v8_lvt, whose flicker noise at 1 MHz and 3 mA is about a fifth of nfet_01v8's in amplitude (1.5 against 7.8 nV/√Hz input-referred for one device near 112/0.35 um, from a `.noise` probe at tt). The width went to 120 um at 0.35 um so that W·L stays at 42 um², above the 40 um² that matching and flicker need, and the model bench then gave 11.8 dB at tt and 13.5 dB at ss_1v62_85C. The quad was later lengthened to 168/0.6 um for linearity (see the note on IIP3 at the fast cold corner), which brought W·L to 101 um². The model bench on that design gives 12.2 dB at tt and 14.0 dB at ss_1v62_85C, the worst corner, with the flicker term at 1 MHz near 1.
