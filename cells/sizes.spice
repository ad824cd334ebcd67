* Device sizes
* First values typed in before the sizing script ran; make size rewrites this file.
.param quad_w=112 quad_l=0.35 quad_nf=32 quad_ad=16.24 quad_as=17.25 quad_pd=121.3 quad_ps=128.9
.param rep_w=3.5 rep_l=0.35 rep_nf=1 rep_ad=1.015 rep_as=1.015 rep_pd=7.58 rep_ps=7.58
.param sw_n_w=48 sw_n_l=0.15 sw_n_nf=32 sw_n_ad=6.96 sw_n_as=7.395 sw_n_pd=57.28 sw_n_ps=60.86
.param rsw_w=1.5 rsw_l=0.15 rsw_nf=1 rsw_ad=0.435 rsw_as=0.435 rsw_pd=3.58 rsw_ps=3.58
.param sw_p_w=24 sw_p_l=0.15 sw_p_nf=16 sw_p_ad=3.48 sw_p_as=3.915 sw_p_pd=28.64 sw_p_ps=32.22
.param drv_n_w=4 drv_n_l=0.15 drv_n_nf=2 drv_n_ad=0.58 drv_n_as=1.16 drv_n_pd=4.58 drv_n_ps=9.16
.param drv_p_w=8 drv_p_l=0.15 drv_p_nf=4 drv_p_ad=1.16 drv_p_as=1.74 drv_p_pd=9.16 drv_p_ps=13.74
.param trim_sw_w=15 trim_sw_l=0.15 trim_sw_nf=10 trim_sw_ad=2.175 trim_sw_as=2.61 trim_sw_pd=17.9 trim_sw_ps=21.48
.param trim_mim_w=7.5 trim_mim_l=7.5 trim_fix_w=8 trim_fix_l=8 trim_rb_l=50
.param rref_w=1.41 rref_l=19
