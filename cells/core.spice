* core
* Wire loads are estimates for a 100 um square core and go when the core is drawn and extracted.
.subckt core lo_p lo_n en g_p g_n trim0 trim1 trim2 out_p out_n vdd vss

* LO chains
XLA lo_p en cs_a_drive vdd vss lo_chain
XLB lo_n en cs_b_drive vdd vss lo_chain

* Source rails, 40 um of wide metal each
RWA cs_a_drive cs_a 0.3 $ adds to Ro, so the rail is kept short and wide
RWB cs_b_drive cs_b 0.3
CWA cs_a vss 15f
CWB cs_b vss 15f

* Transconductor quad
XQ out_p out_n g_p g_n cs_a cs_b vss quad

* Tank trim
XT out_p out_n trim0 trim1 trim2 vdd vss trim_bank

* Output and gate wiring inside the core
CWOP out_p vss 10f
CWON out_n vss 10f
CWGP g_p vss 5f
CWGN g_n vss 5f
.ends core
