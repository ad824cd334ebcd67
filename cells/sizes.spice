* Device sizes
* First values typed in before the sizing script ran; make size rewrites this file.
.param quad_w=112 quad_l=0.35 quad_nf=32 quad_ad=16.24 quad_as=17.25 quad_pd=121.3 quad_ps=128.9
.param rep_w=3.5 rep_l=0.35 rep_nf=1 rep_ad=1.015 rep_as=1.015 rep_pd=7.58 rep_ps=7.58
.param sw_n_w=128 sw_n_l=0.15 sw_n_nf=32 sw_n_ad=18.56 sw_n_as=19.72 sw_n_pd=137.3 sw_n_ps=145.9
.param rsw_w=4 rsw_l=0.15 rsw_nf=1 rsw_ad=1.16 rsw_as=1.16 rsw_pd=8.58 rsw_ps=8.58
.param sw_p_w=32 sw_p_l=0.15 sw_p_nf=8 sw_p_ad=4.64 sw_p_as=5.8 sw_p_pd=34.32 sw_p_ps=42.9
.param drv_n_w=6 drv_n_l=0.15 drv_n_nf=2 drv_n_ad=0.87 drv_n_as=1.74 drv_n_pd=6.58 drv_n_ps=13.16
.param drv_p_w=32 drv_p_l=0.15 drv_p_nf=8 drv_p_ad=4.64 drv_p_as=5.8 drv_p_pd=34.32 drv_p_ps=42.9
.param drv_e_w=48 drv_e_l=0.15 drv_e_nf=16 drv_e_ad=6.96 drv_e_as=7.83 drv_e_pd=52.64 drv_e_ps=59.22
.param trim_sw_w=15 trim_sw_l=0.15 trim_sw_nf=10 trim_sw_ad=2.175 trim_sw_as=2.61 trim_sw_pd=17.9 trim_sw_ps=21.48
.param trim_mim_w=7.5 trim_mim_l=7.5 trim_fix_w=8 trim_fix_l=8 trim_rb_l=50
.param rref_w=1.41 rref_l=19
