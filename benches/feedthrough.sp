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
set numdgt=16

* Baseband at bias, untrimmed code 4, then the reference tone in the same sample
* The record runs 10 ns of settling and 50 LO cycles (20.49 ns) with the baseband at bias. A tone of
* 0.1 V peak at 10 MHz starts as the leak window closes, at 30.49 ns, and its sideband is read over one
* cycle from 35.49 ns. On the extracted core at tt_1v80_27C without mismatch this gave the feedthrough
* of two runs with 20 ns of settling each within 0.001 dB, and the sideband within 0.02 dB, in four
* fifths of the time.
alterparam tone=0.1
alterparam tone_delay=30.4918n
reset
* Steps of up to 20 ps, 20 a LO period: the first mismatch sample at tt_1v80_27C read -41.56 dBc against
* -41.64 dBc at 10 ps, and its sideband 0.04 dB lower, in half the time
tran 20p 135.5n 0 20p
wrdata record.txt v(out_p) v(out_n)
.endc

.end
