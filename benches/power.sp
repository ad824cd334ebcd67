* sacupmixer supply power

.include ../cells/core.spice
.include ../cells/sacupmixer.spice
.include pa_load.spice
.include fixture.spice

* Supply power in mW
BPOWER power 0 V={-i(VDD)*vdd*1e3}

.save v(power) i(VDD) v(xdut.xc.cs_a) v(xdut.xb.rs) i(l.xdut.xl.l1)

.control
set num_threads=1

* Operating point with pair A held on by the LO's first level
op
* The coil's out_p half carries M1's drain current alone while pair A is on
let quad_on_ma = abs(i(l.xdut.xl.l1))*1e3
let cs_low_mv = v(xdut.xc.cs_a)*1e3
let replica_rs_mv = v(xdut.xb.rs)*1e3
print quad_on_ma cs_low_mv replica_rs_mv

* LO running, then en low from 30 ns
* The bias turns off only once the NOR's weak pull-up has lifted its off node, about 50 ns after en
* falls, so the current with en low is read 100 ns after the fall.
alterparam en_off=30n
reset
* Steps of up to 10 ps: at tt_1v80_27C power_mw read 21.368 mW against 21.356 mW at 5 ps (20 ps read
* 21.415 mW) and en_low_ua 3.04 against 2.98 uA, with 56 % of the time points
tran 10p 140n 0 10p
meas tran power_mw avg v(power) from=10n to=18.1967n
meas tran en_low_current avg i(VDD) from=130n to=138.1967n
let en_low_ua = -en_low_current*1e6
print en_low_ua
.endc

.end
