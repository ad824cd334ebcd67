* sacupmixer
* Wire loads are estimates of the routes between the core, the bias block and the coil.
.subckt sacupmixer bb_p bb_n lo_p lo_n trim0 trim1 trim2 en lp out_p out_n vdd vss

* Bias and input coupling
XB bb_p bb_n g_p g_n en lp vdd vss bias

* Gate routes, 60 um each
CWGP g_p vss 10f
CWGN g_n vss 10f

* Mixer core
XC lo_p lo_n en g_p g_n trim0 trim1 trim2 core_p core_n vdd vss core

* Output routes to the coil, 100 um of wide top metal each
RWOP core_p out_p 0.5
RWON core_n out_n 0.5
CWOP out_p vss 20f
CWON out_n vss 20f

* Tank coil, centre tap on vdd
XL out_p out_n vdd vss coil
.ends sacupmixer
