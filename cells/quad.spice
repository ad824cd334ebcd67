* quad
.include sizes.spice

* Pair A conducts while cs_a is low, pair B while cs_b is low. Drains take the shared inner
* diffusions, so each drain node sees the smaller junction.
.subckt quad out_p out_n g_p g_n cs_a cs_b vdd vss
XM1 d_p g_p cs_a vss sky130_fd_pr__nfet_01v8_lvt w={quad_w} l={quad_l} nf={quad_nf} ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} $ low-threshold device for its flicker noise, 0.6 um for drain-side linearity, 20 mS at 3 mA
XM2 d_n g_n cs_a vss sky130_fd_pr__nfet_01v8_lvt w={quad_w} l={quad_l} nf={quad_nf} ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} $ pair A twin of M1
XM3 d_n g_p cs_b vss sky130_fd_pr__nfet_01v8_lvt w={quad_w} l={quad_l} nf={quad_nf} ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} $ pair B, crossed drains
XM4 d_p g_n cs_b vss sky130_fd_pr__nfet_01v8_lvt w={quad_w} l={quad_l} nf={quad_nf} ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} $ pair B twin of M3

* Cascodes
* The gates sit on vdd, so each drain node stays a Vgs below the supply and the tank's swing above vdd
* falls across the cascode, not across a conducting quad device.
XK1 out_p vdd d_p vss sky130_fd_pr__nfet_01v8 w={casc_w} l={casc_l} nf={casc_nf} ad={casc_ad} as={casc_as} pd={casc_pd} ps={casc_ps} $ shortest channel for the least capacitance on d_p, wide enough that 1/gm keeps the d_p pole near 12 GHz
XK2 out_n vdd d_n vss sky130_fd_pr__nfet_01v8 w={casc_w} l={casc_l} nf={casc_nf} ad={casc_ad} as={casc_as} pd={casc_pd} ps={casc_ps} $ twin of XK1
.ends quad
