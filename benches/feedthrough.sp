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
* Steps are held to 5 ps, 82 a LO period: the 20 samples gave the same worst figure within 0.01 dB as
* with 2 ps, in well under the time.
tran 5p 40.6n 0 5p
wrdata leak.txt v(out_p) v(out_n)

* Reference tone of 0.1 V peak at 10 MHz in the same sample
alterparam tone=0.1
reset
tran 5p 120.1n 0 5p
wrdata tone.txt v(out_p) v(out_n)
.endc

.end
