* PA-driver input load
.subckt pa_load out_p out_n vss
XCP out_p vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF with the kit's edge allowance
XCN out_n vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XR out_p out_n vss sky130_fd_pr__res_high_po w=1.41 l=7.48 $ 2 kohm across, heads included
.ends pa_load
