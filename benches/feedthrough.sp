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
* 0.1 V peak at 40 MHz, the top of the band that the flatness row holds, starts as the leak window
* closes, at 30.49 ns, and its sideband is read over one cycle (25 ns) from 35.49 ns. On the extracted
* core at tt_1v80_27C without mismatch, 20 ns of settling in place of 10 moved the feedthrough by at
* most 0.001 dB. At every corner the gain at 40 MHz is 0.09 to 0.22 dB below the gain at 10 MHz
* (conversion bench), so the feedthrough read against this sideband is that much higher. In mismatch
* samples 17 and 12 at tt_1v80_27C it read -34.37 and -57.81 dBc against -34.56 and -58.00 dBc with a
* 10 MHz tone over 100 ns, the sideband read 5 or 15 ns after the tone's start agreed within 0.001 dB,
* and the record is 60.5 ns long in place of 135.5.
alterparam tone=0.1
alterparam f_bb=40e6
alterparam tone_delay=30.4918n
reset
* Steps of up to 20 ps, 20 a LO period: the first mismatch sample at tt_1v80_27C read -41.56 dBc against
* -41.64 dBc at 10 ps, and its sideband 0.04 dB lower, in half the time
tran 20p 60.5n 0 20p
wrdata record.txt v(out_p) v(out_n)
.endc

.end
