* bias
.include sizes.spice

* The replica is one finger of each device of a conducting pair on the same share of the source
* switch, so the replica's source carries the pair's 2*I*Ro and the quad's Vgs is copied in full.
.subckt bias bb_p bb_n g_p g_n en lp vdd vss

* Enable inverter
XMEN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size

* Reference branch
* R_low and its switch sit at the top of the branch, so lp low gives the PMOS the whole supply as gate
* drive. At the bias end its source would sit near 0.8 V, and at ss_1v62_n40C it would drop 0.23 V there
* and cost the quad a fifth of its current.
XMR rtop off vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ a small drop at the 0.12 mA reference, absorbed by the R_ref fit
XRLOW rtop rmid vss sky130_fd_pr__res_high_po w={rlow_w} l={rlow_l} $ halves the quad current at tt while lp is high
XMLOW rmid lp rtop vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=48 ad=41.76 as=43.5 pd=301.92 ps=314.5 $ shorts R_low while lp is low, 12 ohm at tt, which costs the quad 0.1 % of its current
XRR rmid vb vss sky130_fd_pr__res_high_po w={rref_w} l={rref_l} $ sets 3.0 mA in each quad device at tt
XMPD vb off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the bias at vss while disabled
XCD vb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, filters R_ref noise ahead of the gate resistors

* Pair replica
XMRA vb vb rs vss sky130_fd_pr__nfet_01v8_lvt w={rep_w} l={rep_l} nf={rep_nf} ad={rep_ad} as={rep_as} pd={rep_pd} ps={rep_ps} $ one finger of M1
XMRB vb vb rs vss sky130_fd_pr__nfet_01v8_lvt w={rep_w} l={rep_l} nf={rep_nf} ad={rep_ad} as={rep_as} pd={rep_pd} ps={rep_ps} $ one finger of M2
XMRS rs vdd vss vss sky130_fd_pr__nfet_01v8 w={rsw_w} l={rsw_l} nf={rsw_nf} ad={rsw_ad} as={rsw_as} pd={rsw_pd} ps={rsw_ps} $ the replica's share of the source switch, held on

* Gate resistors
XRGP vb g_p vss sky130_fd_pr__res_high_po w=0.35 l=1500 $ 1.5 Mohm keeps the gate-network noise term near 1.7 at 1 MHz
XRGN vb g_n vss sky130_fd_pr__res_high_po w=0.35 l=1500

* Coupling, bb_p side
* Each side is 16 units of 25 um square, 20 pF. The m3_2 units are drawn over the m3_1 units,
* so the gate node takes the m4 plate that each stacked pair shares and bb the outer plates.
XCP1 g_p bb_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ g_p on the top plate, the m4 that the m3_2 unit above uses as its bottom plate
XCP2 g_p bb_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP3 g_p bb_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP4 g_p bb_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP5 g_p bb_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP6 g_p bb_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP7 g_p bb_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP8 g_p bb_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP9 bb_p g_p sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCP10 bb_p g_p sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCP11 bb_p g_p sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCP12 bb_p g_p sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCP13 bb_p g_p sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCP14 bb_p g_p sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCP15 bb_p g_p sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCP16 bb_p g_p sky130_fd_pr__cap_mim_m3_2 w=25 l=25

* Coupling, bb_n side
XCN1 g_n bb_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ g_n on the top plate, the m4 that the m3_2 unit above uses as its bottom plate
XCN2 g_n bb_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN3 g_n bb_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN4 g_n bb_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN5 g_n bb_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN6 g_n bb_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN7 g_n bb_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN8 g_n bb_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN9 bb_n g_n sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCN10 bb_n g_n sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCN11 bb_n g_n sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCN12 bb_n g_n sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCN13 bb_n g_n sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCN14 bb_n g_n sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCN15 bb_n g_n sky130_fd_pr__cap_mim_m3_2 w=25 l=25
XCN16 bb_n g_n sky130_fd_pr__cap_mim_m3_2 w=25 l=25

* Delayed copy of en
XRDL en en_late vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 Mohm with 2.5 pF, so the pulse lasts 0.8 to 1.6 us
XCDL1 en_late vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCDL2 en_late vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XMDL en_late en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ empties the delay within 5 ns of en falling, before the bias starts to fall
XMLN late_b en_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMLP late_b en_late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold and wide, so the pulse ends with en_late near 1 V even at 1.62 V and -40 C

* Bias enable, off while neither en nor en_late is high
* The bias turns off only once en_late has fallen below 0.48 to 0.55 V, and the pulse ends with en_late
* above 0.94 V. A pulse that follows any collapse of the bias therefore lasts at least half its full width,
* and a short en-low cannot end in a runt pulse that ties the gates to a collapsed bias node.
XMOP1 nor_mid en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMOP2 off en_late nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so that XMON2 sets the threshold on en_late
XMON1 off en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the bias on as en rises
XMON2 off en_late vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong and low threshold, which pulls the threshold on en_late down toward 0.5 V

* Start-up pulse, en and not en_late
XMAN1 pulse_b en nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
XMAN2 nand_mid late_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP1 pulse_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
XMAP2 pulse_b late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the two bypass NMOS gates, about 30 fF by estimate, with edges short against the 1 us pulse
XMPP pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Gate resistor bypass
* Transmission gates, because an NMOS alone loses its overdrive near the 1 V bias and leaves the gates 2 % short;
* the PMOS is low-threshold, because a standard one is nearly off at mid-rail in the slow, cold corner.
XMBPN vb pulse g_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ settles 20 pF within the pulse at ss, and injects under 0.5 mV
XMBPP vb pulse_b g_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low threshold, so it still conducts at mid-rail at 1.62 V and -40 C
XMBNN vb pulse g_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBNP vb pulse_b g_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends bias
