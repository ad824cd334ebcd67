# LO chain broke before making at the slow cold corner

## What failed

The model bench's switching function (`signoff sim signoff/sacupmixer.toml model`, schematic, first-cut LO chain with the nfet_01v8_lvt quad) showed both pairs conducting together for 16 % of the LO period at tt and 23 % at ss_1v62_85C, against about 10 % planned. At ss_1v62_n40C it showed the opposite: for 8.6 % of the period neither pair conducted (gm under a tenth of its on value), so the chain broke before it made, and c fell to 0.52.

## Cause

A source rail falls when the first stage's output rises through its series PMOS stack (the en PMOS above the lo PMOS). At 1.62 V and -40 C the slow PMOS has little overdrive, so that edge slowed more than the rising edge, which starts with the first stage's NMOS. The quad's turn-off band is also narrower when cold. Sizes that cut the overlap at tt therefore opened a gap when cold.

## Fix

The en PMOS is four times the lo PMOS, so the stack keeps its speed when cold, and the lo-side PMOS and the first-stage NMOS were widened within the 60 fF lo input (58.6 fF at ff_1v98_n40C). The switch PMOS is 3/8 of the switch NMOS. With the 0.6 um quad the model bench gives an overlap of 11.7 % at tt, 17.2 % at ss_1v62_85C, 7.0 % at ff_1v98_n40C and 1.6 % at ss_1v62_n40C, with no gap at any corner.
