* sacupmixer core source switch resistance

* Gate bias, swept to find the pair's current
.param vg=1.0

* Supply and static pins, untrimmed code 4
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 {vdd}

* LO held through 100 ohm: lo_p low turns pair A on, lo_n high parks cs_b at vdd
VLP lo_src_p 0 0
VLN lo_src_n 0 {vdd}
RLP lo_src_p lo_p 100
RLN lo_src_n lo_n 100

* Gates through the bias network's 1.5 Mohm resistors
VG gate_src 0 {vg}
RGP gate_src g_p 1.5meg
RGN gate_src g_n 1.5meg

* Outputs to the centre tap through the coil's winding resistance, with an ammeter on each side
VOP vdd tap_p 0
VON vdd tap_n 0
ROP tap_p out_p 7.67
RON tap_n out_n 7.67

XDUT lo_p lo_n en g_p g_n trim0 trim1 trim2 out_p out_n vdd 0 core

.save i(VOP) i(VON) v(xdut.cs_a) v(gate_src)

.control
set num_threads=1

* Ro at the pair's 6 mA, the source-switch budget's current
dc VG 0.5 1.5 0.002
let pair_ma = (i(VOP) + i(VON)) * 1e3
let cs_a_mv = v(xdut.cs_a) * 1e3
meas dc gate_v find v(gate_src) when pair_ma=6
meas dc cs_at_6ma find cs_a_mv when pair_ma=6
let switch_ro_ohm = cs_at_6ma / 6
print gate_v switch_ro_ohm
.endc

.end
