* trim_bank
.include sizes.spice

* Each bit is 2^k repeated units. A unit is a MIM on each side of an NMOS switch whose terminals
* sit at the low level when the bit is on and at the mid level when it is off. Both levels sit
* inside the supply, so the swing that the MIMs carry onto the terminals keeps every switch voltage
* below the supply and every junction reverse biased, the outputs' common-mode dip included.
* Both outputs take top plates, so the bottom plates' parasitics sit on the switch side of each unit.
* The bank has no fixed capacitor: the cascodes' drains and the extracted wiring put code 4 near 2.44 GHz.
.subckt trim_bank out_p out_n trim0 trim1 trim2 en vdd vss

* Bias levels, off with en
XRL1 vdd mid vss sky130_fd_pr__res_high_po w=0.35 l={trim_div_top} $ mid at half the supply, the centre of the off terminals' swing
XRL2 mid low vss sky130_fd_pr__res_high_po w=0.35 l={trim_div_mid}
XRL3 low foot vss sky130_fd_pr__res_high_po w=0.35 l={trim_div_low} $ low near 0.2 V, above the outputs' common-mode dip at twice the LO
XMLE foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm, small against the divider's 180 kohm; with en low the divider draws nothing

* Bit 0 level select
XMI0N level0 trim0 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the low level while the bit is on
XMI0P level0 trim0 mid mid sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the mid level while the bit is off, its well on mid so that no body effect starves it at 1.62 V

* Bit 0 units
XC0aP out_p a0a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l} $ LSB about 52 fF differential with the switch off-state counted
XC0aN out_n b0a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS0a a0a trim0 b0a vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps} $ unit Q at least 40 at 2.44 GHz at ss_1v62_85C with its terminals on the low level, fitted by make size
XRA0a a0a level0 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l} $ about 50 kohm, far above the branch reactance
XRB0a b0a level0 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}

* Bit 1 level select
XMI1N level1 trim1 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the low level while the bit is on
XMI1P level1 trim1 mid mid sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the mid level while the bit is off, its well on mid so that no body effect starves it at 1.62 V

* Bit 1 units
XC1aP out_p a1a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC1aN out_n b1a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS1a a1a trim1 b1a vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA1a a1a level1 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB1a b1a level1 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XC1bP out_p a1b sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC1bN out_n b1b sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS1b a1b trim1 b1b vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA1b a1b level1 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB1b b1b level1 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}

* Bit 2 level select
XMI2N level2 trim2 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the low level while the bit is on
XMI2P level2 trim2 mid mid sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the mid level while the bit is off, its well on mid so that no body effect starves it at 1.62 V

* Bit 2 units
XC2aP out_p a2a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC2aN out_n b2a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS2a a2a trim2 b2a vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA2a a2a level2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB2a b2a level2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XC2bP out_p a2b sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC2bN out_n b2b sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS2b a2b trim2 b2b vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA2b a2b level2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB2b b2b level2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XC2cP out_p a2c sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC2cN out_n b2c sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS2c a2c trim2 b2c vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA2c a2c level2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB2c b2c level2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XC2dP out_p a2d sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC2dN out_n b2d sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS2d a2d trim2 b2d vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA2d a2d level2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB2d b2d level2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}

.ends trim_bank
