# Extracted core against the schematic

The benches simulate the core as Magic extracts it, with capacitance only. Before the core was drawn they simulated its schematic with estimated wire loads (0.3 ohm and 15 fF on each source rail, 10 fF on each output, 5 fF on each gate node). The table sets the two side by side for the same device sizes. The schematic figures are from `signoff sim` runs of the conversion and model benches on the commit that last had the estimated loads (33faba2, with the bank's fixed MIM still in place), and the extracted figures from the `signoff run signoff/sacupmixer.toml` of 2026-12-25.

| Corner | cg_10m_db, schematic | cg_10m_db, extracted | Change | c, schematic | c, extracted | Change that c explains |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 10.39 | 10.01 | -0.38 dB | 0.620 | 0.609 | -0.16 dB |
| ss_1v62_85C | 8.10 | 7.19 | -0.90 dB | 0.605 | 0.580 | -0.37 dB |
| ss_1v62_n40C | 9.97 | 8.39 | -1.59 dB | 0.572 | 0.505 | -1.08 dB |
| ff_1v98_n40C | 12.76 | 12.70 | -0.06 dB | | 0.620 | |

The gain moves by more than 0.5 dB at both slow corners. Most of it is the switching function. The extracted core adds 74 fF of wiring to each chain's drive node and 208 fF to each source rail, which the estimates put at 15 fF. The rails then rise and fall later, and the skew between the two chains moves. At ss_1v62_n40C the chains now break before they make for 5.5 % of the period (0.8 % overlap on the schematic), and at ss_1v62_85C the overlap grows from 17.2 % to 23.4 %, so c falls by the amounts in the table. The tank hardly moves: at ff_1v98_n40C it reads 521 ohm at 2.45 GHz extracted against 525 ohm on the schematic at the chosen code. The rest of the change at the slow corners, about 0.5 dB, was not split further. Both remain well above the specification's 2 dB, and flatness stays under 0.1 dB extracted.

The wiring also raises the supply power at tt from 19.6 mW (the core's schematic with no wiring at all, `signoff sim`) to 22.3 mW, because the chains charge it every cycle. The worst SSB NF estimate moves from 14.0 dB to 14.4 dB at ss_1v62_85C, of which the drawn gate resistance (5.4 ohm against the 2.0 ohm that the finger poly gives when contacted at one end) is about 0.1 dB. LO feedthrough improves from -30.9 dBc (schematic with no wiring, `signoff sim --schematic`, 20 samples) to -34.3 dBc, because the drawn outputs cross once to balance the rails' coupling.
