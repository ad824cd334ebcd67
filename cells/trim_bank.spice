* trim_bank
.include sizes.spice

* Each bit is 2^k repeated units. A unit is a MIM on each side of an NMOS switch whose terminals
* sit at vss when the bit is on and at vdd when it is off, which keeps the junctions reverse biased.
* Both outputs take top plates, so the bottom plates' parasitics sit on the switch side of each unit.
* The bank has no fixed capacitor: the quad's drains and the extracted wiring put code 4 near 2.44 GHz.
.subckt trim_bank out_p out_n trim0 trim1 trim2 vdd vss

* Bit 0 level shift
XMI0N off0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMI0P off0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size

* Bit 0 units
XC0aP out_p a0a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l} $ LSB about 52 fF differential with the switch off-state counted
XC0aN out_n b0a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS0a a0a trim0 b0a vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps} $ unit Q at least 40 at 2.44 GHz
XRA0a a0a off0 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l} $ about 50 kohm, far above the branch reactance
XRB0a b0a off0 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}

* Bit 1 level shift
XMI1N off1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMI1P off1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size

* Bit 1 units
XC1aP out_p a1a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC1aN out_n b1a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS1a a1a trim1 b1a vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA1a a1a off1 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB1a b1a off1 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XC1bP out_p a1b sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC1bN out_n b1b sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS1b a1b trim1 b1b vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA1b a1b off1 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB1b b1b off1 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}

* Bit 2 level shift
XMI2N off2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMI2P off2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size

* Bit 2 units
XC2aP out_p a2a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC2aN out_n b2a sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS2a a2a trim2 b2a vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA2a a2a off2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB2a b2a off2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XC2bP out_p a2b sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC2bN out_n b2b sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS2b a2b trim2 b2b vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA2b a2b off2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB2b b2b off2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XC2cP out_p a2c sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC2cN out_n b2c sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS2c a2c trim2 b2c vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA2c a2c off2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB2c b2c off2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XC2dP out_p a2d sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XC2dN out_n b2d sky130_fd_pr__cap_mim_m3_1 w={trim_mim_w} l={trim_mim_l}
XS2d a2d trim2 b2d vss sky130_fd_pr__nfet_01v8 w={trim_sw_w} l={trim_sw_l} nf={trim_sw_nf} ad={trim_sw_ad} as={trim_sw_as} pd={trim_sw_pd} ps={trim_sw_ps}
XRA2d a2d off2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}
XRB2d b2d off2 vss sky130_fd_pr__res_high_po w=0.35 l={trim_rb_l}

.ends trim_bank
