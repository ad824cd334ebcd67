* lo_chain
.include sizes.spice

* cs follows lo while en is high and parks at vdd while en is low.
.subckt lo_chain lo en cs vdd vss

* Enable inverter
XMEN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XMEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size

* First stage, NOR of lo and en_b
XMDA drive lo vss vss sky130_fd_pr__nfet_01v8 w={drv_n_w} l={drv_n_l} nf={drv_n_nf} ad={drv_n_ad} as={drv_n_as} pd={drv_n_pd} ps={drv_n_ps} $ weak, so drive falls late and cs rises late
XMDB drive en_b vss vss sky130_fd_pr__nfet_01v8 w={drv_n_w} l={drv_n_l} nf={drv_n_nf} ad={drv_n_ad} as={drv_n_as} pd={drv_n_pd} ps={drv_n_ps} $ holds drive low while disabled
XMDC stack en_b vdd vdd sky130_fd_pr__pfet_01v8 w={drv_e_w} l={drv_e_l} nf={drv_e_nf} ad={drv_e_ad} as={drv_e_as} pd={drv_e_pd} ps={drv_e_ps} $ eleven times the lo device and off the lo input, so the series stack keeps its speed at ss, 1.62 V, -40 C
XMDD drive lo stack vdd sky130_fd_pr__pfet_01v8 w={drv_p_w} l={drv_p_l} nf={drv_p_nf} ad={drv_p_ad} as={drv_p_as} pd={drv_p_pd} ps={drv_p_ps} $ strong, so cs falls fast. It sets most of the lo input load

* Source switch inverter
XMSN cs drive vss vss sky130_fd_pr__nfet_01v8 w={sw_n_w} l={sw_n_l} nf={sw_n_nf} ad={sw_n_ad} as={sw_n_as} pd={sw_n_pd} ps={sw_n_ps} $ Ro at most 10 ohm with the pair's 6 mA
XMSP cs drive vdd vdd sky130_fd_pr__pfet_01v8 w={sw_p_w} l={sw_p_l} nf={sw_p_nf} ad={sw_p_ad} as={sw_p_as} pd={sw_p_pd} ps={sw_p_ps} $ 3/8 of the NMOS, so cs rises late and the pairs make before they break at tt
.ends lo_chain
