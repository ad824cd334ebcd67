* sacupmixer LO feedthrough

.include ../cells/core.spice
.include ../cells/sacupmixer.spice
.include pa_load.spice
.include fixture.spice

.save v(out_p) v(out_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Baseband at bias, untrimmed code 4
* The record runs 20 ns of settling and then 50 LO cycles (20.49 ns).
* Steps are held to 10 ps, 41 a LO period. On samples 1 to 6 the figures moved by 0.09 dB at most
* from those at 5 ps (0.02 dB on the worst, sample 6) and the sideband by 0.06 %, in about half the
* time; 5 ps had matched 2 ps within 0.01 dB on all 20.
tran 10p 40.6n 0 10p
wrdata leak.txt v(out_p) v(out_n)

* Reference tone of 0.1 V peak at 10 MHz in the same sample
alterparam tone=0.1
reset
tran 10p 120.1n 0 10p
wrdata tone.txt v(out_p) v(out_n)
.endc

.end
