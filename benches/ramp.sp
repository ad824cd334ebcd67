* sacupmixer supply ramp with en tied to vdd

.include ../cells/core.spice
.include ../cells/sacupmixer.spice
.include pa_load.spice

* Ramp time, which the datasheet run sets for each point, and the record after it
.param ramp=1u
.param settle_window=8u
.csparam stop_time={ramp+settle_window}

* One mixer with its LO held static through 100 ohm (lo_p low, lo_n high), the baseband pins
* at bias through 25 ohm, untrimmed code 4, lp low and the PA-driver load, as in the startup bench
.subckt held_mixer supply en
RBP bb_p 0 25
RBN bb_n 0 25
RLP lo_p 0 100
RLN lo_n supply 100
XM bb_p bb_n lo_p lo_n 0 0 supply en 0 out_p out_n supply 0 sacupmixer
XL out_p out_n 0 pa_load
.ends

* Ramped supply with en tied to it
VRAMP vdd_ramp 0 PWL(0 0 {ramp} {vdd})
XRAMP vdd_ramp vdd_ramp held_mixer

* Steady copy for the final value
VREF vdd_ref 0 {vdd}
XREF vdd_ref vdd_ref held_mixer

.save v(vdd_ramp) v(xramp.xm.g_p) v(xramp.xm.g_n) v(xref.xm.g_p) v(xref.xm.g_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Write every digit of time, so that no two samples of a long record share a time stamp
set numdgt=16
tran 2n $&stop_time
wrdata ramp.txt v(vdd_ramp) v(xramp.xm.g_p) v(xramp.xm.g_n) v(xref.xm.g_p) v(xref.xm.g_n)
.endc

.end
