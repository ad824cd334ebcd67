* core
* The drawn core. Its wiring comes from the extracted layout, so this view holds no wire loads.
.subckt core lo_p lo_n en g_p g_n trim0 trim1 trim2 out_p out_n vdd vss

* LO chains, each driving its pair's source rail
XLA lo_p en cs_a vdd vss lo_chain
XLB lo_n en cs_b vdd vss lo_chain

* Transconductor quad
XQ out_p out_n g_p g_n cs_a cs_b vdd vss quad

* Tank trim
XT out_p out_n trim0 trim1 trim2 en vdd vss trim_bank
.ends core
