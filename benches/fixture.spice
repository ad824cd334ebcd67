* Mixer fixture

* Bench settings, changed with alterparam
.param period={1/2.44e9} edge=50p trim_code=4 tone=0 f_bb=10e6 tone2=0 f_bb2=10.5e6 en_off=1 low=0 tone_delay=0

* Supply and static pins
VDD vdd 0 {vdd}
VEN en 0 PWL(0 {vdd} {en_off} {vdd} {en_off+1n} 0)
VT0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
VT1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
VT2 trim2 0 {vdd*floor(trim_code/4)}
VLOW lp 0 {vdd*low}

* LO through 100 ohm
* The pulse edges are 50 ps from rail to rail, so 40 ps from 10 to 90 %.
VLP lo_src_p 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
VLN lo_src_n 0 PULSE({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
RLP lo_src_p lo_p 100
RLN lo_src_n lo_n 100

* Baseband through 25 ohm a leg
* The second tone sits in series with the first and is off (tone2=0) except in two-tone runs.
VBP bb_src_p bb_two_p SIN(0 {tone/2} {f_bb} {tone_delay})
VBN bb_src_n bb_two_n SIN(0 {-tone/2} {f_bb} {tone_delay})
VBP2 bb_two_p 0 SIN(0 {tone2/2} {f_bb2})
VBN2 bb_two_n 0 SIN(0 {-tone2/2} {f_bb2})
RBP bb_src_p bb_p 25
RBN bb_src_n bb_n 25

* Mixer and PA-driver load
XDUT bb_p bb_n lo_p lo_n trim0 trim1 trim2 en lp out_p out_n vdd 0 sacupmixer
XLOAD out_p out_n 0 pa_load
