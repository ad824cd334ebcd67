* sacupmixer bias start-up

.include ../cells/core.spice
.include ../cells/sacupmixer.spice
.include pa_load.spice

.param ramp_fast=200n ramp_slow=20u en_delay=0.5u

* One mixer with its LO held static through 100 ohm (lo_p low, lo_n high), the baseband pins
* at bias through 25 ohm, untrimmed code 4, lp low and the PA-driver load
.subckt held_mixer supply en
RBP bb_p 0 25
RBN bb_n 0 25
RLP lo_p 0 100
RLN lo_n supply 100
XM bb_p bb_n lo_p lo_n 0 0 supply en 0 out_p out_n supply 0 sacupmixer
XL out_p out_n 0 pa_load
.ends

* Fast ramp with en tied to vdd
VFAST vdd_f 0 PWL(0 0 {ramp_fast} {vdd})
XFAST vdd_f vdd_f held_mixer

* Slow ramp, en raised after vdd has settled
VSLOW vdd_s 0 PWL(0 0 {ramp_slow} {vdd})
VENS en_s 0 PWL(0 0 {ramp_slow+en_delay} 0 {ramp_slow+en_delay+10n} {vdd})
XSLOW vdd_s en_s held_mixer

* Steady copy for the final value
VREF vdd_r 0 {vdd}
XREF vdd_r vdd_r held_mixer

* Supply as a share of its final value
BFRF frac_f 0 V={v(vdd_f)/vdd}
BFRS frac_s 0 V={v(vdd_s)/vdd}

* Flag samples outside 1 % of the steady copy, which holds its operating point
BOUTF out_f 0 V={(abs(v(xfast.xm.g_p)-v(xref.xm.g_p)) > 0.01*v(xref.xm.g_p)) + (abs(v(xfast.xm.g_n)-v(xref.xm.g_n)) > 0.01*v(xref.xm.g_n))}
BOUTS out_s 0 V={(abs(v(xslow.xm.g_p)-v(xref.xm.g_p)) > 0.01*v(xref.xm.g_p)) + (abs(v(xslow.xm.g_n)-v(xref.xm.g_n)) > 0.01*v(xref.xm.g_n))}

.save v(frac_f) v(frac_s) v(out_f) v(out_s) v(xref.xm.g_p) v(xfast.xm.g_p) v(xslow.xm.g_p)

.control
set num_threads=1
* Steps of up to 10 ns, where the default held them to 2 ns: at tt_1v80_27C the settling time moved
* from 2906 to 2904 ns in under a third of the time
tran 2n 30u 0 10n

* Time each sequence from 90 % of supply
meas tran supply_fast when v(frac_f)=0.9 rise=1
meas tran supply_slow when v(frac_s)=0.9 rise=1
meas tran last_fast when v(out_f)=0.5 fall=last
meas tran last_slow when v(out_s)=0.5 fall=last
meas tran gate_final find v(xref.xm.g_p) at=29u
let settle_fast_ns = (last_fast - supply_fast)*1e9
let settle_slow_ns = (last_slow - supply_slow)*1e9
let settle_ns = max(settle_fast_ns, settle_slow_ns)
print settle_fast_ns settle_slow_ns

* A gate still outside 1 % at the end of the record has not settled, whatever its last entry
let end_out = v(out_f)[length(v(out_f))-1] + v(out_s)[length(v(out_s))-1]
if end_out > 0.5
  echo "startup: a gate is outside 1 % of its final value at the end of the record"
else
  print settle_ns
end
.endc

.end
