RC low-pass at 10 MHz for the wrdata reader test
vin in 0 sin(0 0.1 10meg)
r1 in out 1k
c1 out 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25n 200n
wrdata rc_10mhz.wrdata v(in) v(out)
.endc
.end
