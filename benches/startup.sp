* sacupmixer bias start-up

.include ../cells/core.spice
.include ../cells/sacupmixer.spice
.include pa_load.spice

.param ramp_fast=200n ramp_slow=20u en_delay=0.5u

* Windows of the en-low sequences
* Two copies run four sequences each, to keep the run near five minutes. A sequence is timed from its own
* en rise until its window closes 200 ns before the next rise, 6.8 us later, so one that is still outside
* 1 % at the close fails the bench instead of passing its error on to the next.
.param rise1=1u rise2=8u rise3=15u rise4=22u en_edge=2n
.csparam open1={rise1-5n} open2={rise2-5n} open3={rise3-5n} open4={rise4-5n}
.csparam close1={rise2-200n} close2={rise3-200n} close3={rise4-200n} close4=29.9u
.csparam rise1={rise1} rise2={rise2} rise3={rise3} rise4={rise4}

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

* Pull en low for 0.5 us, then for 10, 30 and 60 ns
.param a1=500n a2=10n a3=30n a4=60n
VENA en_a 0 PWL(0 {vdd}
+ {rise1-a1-en_edge/2} {vdd} {rise1-a1+en_edge/2} 0 {rise1-en_edge/2} 0 {rise1+en_edge/2} {vdd}
+ {rise2-a2-en_edge/2} {vdd} {rise2-a2+en_edge/2} 0 {rise2-en_edge/2} 0 {rise2+en_edge/2} {vdd}
+ {rise3-a3-en_edge/2} {vdd} {rise3-a3+en_edge/2} 0 {rise3-en_edge/2} 0 {rise3+en_edge/2} {vdd}
+ {rise4-a4-en_edge/2} {vdd} {rise4-a4+en_edge/2} 0 {rise4-en_edge/2} 0 {rise4+en_edge/2} {vdd})
XENA vdd_r en_a held_mixer

* Pull en low for 20, 45, 80 and 120 ns in a second copy
.param b1=20n b2=45n b3=80n b4=120n
VENB en_b 0 PWL(0 {vdd}
+ {rise1-b1-en_edge/2} {vdd} {rise1-b1+en_edge/2} 0 {rise1-en_edge/2} 0 {rise1+en_edge/2} {vdd}
+ {rise2-b2-en_edge/2} {vdd} {rise2-b2+en_edge/2} 0 {rise2-en_edge/2} 0 {rise2+en_edge/2} {vdd}
+ {rise3-b3-en_edge/2} {vdd} {rise3-b3+en_edge/2} 0 {rise3-en_edge/2} 0 {rise3+en_edge/2} {vdd}
+ {rise4-b4-en_edge/2} {vdd} {rise4-b4+en_edge/2} 0 {rise4-en_edge/2} 0 {rise4+en_edge/2} {vdd})
XENB vdd_r en_b held_mixer

* Supply as a share of its final value
BFRF frac_f 0 V={v(vdd_f)/vdd}
BFRS frac_s 0 V={v(vdd_s)/vdd}

* Flag samples outside 1 % of the steady copy, which holds its operating point
.func outside(gate, final) {abs(gate - final) > 0.01*final}
BOUTF out_f 0 V={outside(v(xfast.xm.g_p), v(xref.xm.g_p)) + outside(v(xfast.xm.g_n), v(xref.xm.g_n))}
BOUTS out_s 0 V={outside(v(xslow.xm.g_p), v(xref.xm.g_p)) + outside(v(xslow.xm.g_n), v(xref.xm.g_n))}

* Flag the en-low copies while en is low as well, so that each window holds at least one falling edge
.func low(rise, width) {(time > rise - width - 10n)*(time < rise)}
BOUTA out_a 0 V={low(rise1, a1) + low(rise2, a2) + low(rise3, a3) + low(rise4, a4)
+ + outside(v(xena.xm.g_p), v(xref.xm.g_p)) + outside(v(xena.xm.g_n), v(xref.xm.g_n))}
BOUTB out_b 0 V={low(rise1, b1) + low(rise2, b2) + low(rise3, b3) + low(rise4, b4)
+ + outside(v(xenb.xm.g_p), v(xref.xm.g_p)) + outside(v(xenb.xm.g_n), v(xref.xm.g_n))}

.save v(frac_f) v(frac_s) v(out_f) v(out_s) v(out_a) v(out_b) v(xref.xm.g_p) v(xfast.xm.g_p) v(xslow.xm.g_p)

.control
set num_threads=1
* Steps of up to 10 ns, where the default held them to 2 ns: at tt_1v80_27C the settling time moved
* from 2906 to 2904 ns in under a third of the time
tran 2n 30u 0 10n

* Time the ramps from 90 % of supply
meas tran supply_fast when v(frac_f)=0.9 rise=1
meas tran supply_slow when v(frac_s)=0.9 rise=1
meas tran last_fast when v(out_f)=0.5 fall=last
meas tran last_slow when v(out_s)=0.5 fall=last
meas tran gate_final find v(xref.xm.g_p) at=29u
let settle_fast_ns = (last_fast - supply_fast)*1e9
let settle_slow_ns = (last_slow - supply_slow)*1e9
print settle_fast_ns settle_slow_ns

* Time each en-low sequence from its rise
meas tran last_a1 when v(out_a)=0.5 fall=last from=$&open1 to=$&close1
meas tran last_a2 when v(out_a)=0.5 fall=last from=$&open2 to=$&close2
meas tran last_a3 when v(out_a)=0.5 fall=last from=$&open3 to=$&close3
meas tran last_a4 when v(out_a)=0.5 fall=last from=$&open4 to=$&close4
meas tran last_b1 when v(out_b)=0.5 fall=last from=$&open1 to=$&close1
meas tran last_b2 when v(out_b)=0.5 fall=last from=$&open2 to=$&close2
meas tran last_b3 when v(out_b)=0.5 fall=last from=$&open3 to=$&close3
meas tran last_b4 when v(out_b)=0.5 fall=last from=$&open4 to=$&close4
let settle_low500_ns = (last_a1 - rise1)*1e9
let settle_low10_ns = (last_a2 - rise2)*1e9
let settle_low30_ns = (last_a3 - rise3)*1e9
let settle_low60_ns = (last_a4 - rise4)*1e9
let settle_low20_ns = (last_b1 - rise1)*1e9
let settle_low45_ns = (last_b2 - rise2)*1e9
let settle_low80_ns = (last_b3 - rise3)*1e9
let settle_low120_ns = (last_b4 - rise4)*1e9
print settle_low500_ns settle_low10_ns settle_low20_ns settle_low30_ns settle_low45_ns settle_low60_ns settle_low80_ns settle_low120_ns

* Take the worst of the sweep, then of every sequence
let settle_glitch_ns = max(max(max(settle_low10_ns, settle_low20_ns), max(settle_low30_ns, settle_low45_ns)), max(max(settle_low60_ns, settle_low80_ns), settle_low120_ns))
let settle_ns = max(max(settle_fast_ns, settle_slow_ns), max(settle_low500_ns, settle_glitch_ns))
print settle_glitch_ns

* A gate still outside 1 % when its window closes has not settled, whatever its last entry
meas tran open_a1 find v(out_a) at=$&close1
meas tran open_a2 find v(out_a) at=$&close2
meas tran open_a3 find v(out_a) at=$&close3
meas tran open_b1 find v(out_b) at=$&close1
meas tran open_b2 find v(out_b) at=$&close2
meas tran open_b3 find v(out_b) at=$&close3
let final_index = length(v(out_f)) - 1
let end_out = v(out_f)[final_index] + v(out_s)[final_index] + v(out_a)[final_index] + v(out_b)[final_index]
let end_out = end_out + open_a1 + open_a2 + open_a3 + open_b1 + open_b2 + open_b3
if end_out > 0.5
  echo "startup: a gate is outside 1 % of its final value when its record or window ends"
  print open_a1 open_a2 open_a3 open_b1 open_b2 open_b3
else
  print settle_ns
end
.endc

.end
