* quad
.include sizes.spice

* Pair A conducts while cs_a is low, pair B while cs_b is low. Drains take the shared inner
* diffusions, so each output sees the smaller junction.
.subckt quad out_p out_n g_p g_n cs_a cs_b vss
XM1 out_p g_p cs_a vss sky130_fd_pr__nfet_01v8_lvt w={quad_w} l={quad_l} nf={quad_nf} ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} $ low-threshold device for its flicker noise, 0.6 um for drain-side linearity, 20 mS at 3 mA
XM2 out_n g_n cs_a vss sky130_fd_pr__nfet_01v8_lvt w={quad_w} l={quad_l} nf={quad_nf} ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} $ pair A twin of M1
XM3 out_n g_p cs_b vss sky130_fd_pr__nfet_01v8_lvt w={quad_w} l={quad_l} nf={quad_nf} ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} $ pair B, crossed drains
XM4 out_p g_n cs_b vss sky130_fd_pr__nfet_01v8_lvt w={quad_w} l={quad_l} nf={quad_nf} ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} $ pair B twin of M3
.ends quad
