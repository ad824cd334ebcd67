* Start-up sequences of the startup benches, one current mode

.param ramp_fast=200n ramp_slow=20u en_delay=0.5u en_edge=2n

* The gates' final values, set from the held operating point before the transient (see .control)
.param held=0 gp_final=1 gn_final=1

* Windows of the en-low sequences
* The sequences run in the two ramped copies once their ramps have settled, so the bench needs no
* copies of its own. Each is timed from its own en rise until its window closes 200 ns before the next
* en fall, so one that is still outside 1 % at the close fails the bench instead of passing its error on.
.param f1=2u f2=5.5u f3=9u f4=12.5u f5=16u f6=19.5u f7=23u s1=25u
.param w1=10n w2=20n w3=30n w4=45n w5=60n w6=80n w7=120n ws=500n
.csparam rise1={f1} rise2={f2} rise3={f3} rise4={f4} rise5={f5} rise6={f6} rise7={f7} rise_s={s1}
.csparam close0={f1-w1-200n} close1={f2-w2-200n} close2={f3-w3-200n} close3={f4-w4-200n}
.csparam close4={f5-w5-200n} close5={f6-w6-200n} close6={f7-w7-200n} close7=29.9u
.csparam close_ramp={s1-ws-200n} close_s=29.9u

* One mixer with its LO held static through 100 ohm (lo_p low, lo_n high), the baseband pins
* at bias through 25 ohm, untrimmed code 4 and the PA-driver load, lp at lp_on times its supply
.subckt held_mixer supply en
ELP lp 0 supply 0 {lp_on}
RBP bb_p 0 25
RBN bb_n 0 25
RLP lo_p 0 100
RLN lo_n supply 100
XM bb_p bb_n lo_p lo_n 0 0 supply en lp out_p out_n supply 0 sacupmixer
XL out_p out_n 0 pa_load
.ends

* Fast ramp with en following vdd, then en pulled low for 10 to 120 ns
* With held=1 both start at their final levels, so that the operating point is the steady mixer's.
VFAST vdd_f 0 PWL(0 {held*vdd} {ramp_fast} {vdd})
VENF en_f 0 PWL(0 {held*vdd} {ramp_fast} {vdd}
+ {f1-w1-en_edge/2} {vdd} {f1-w1+en_edge/2} 0 {f1-en_edge/2} 0 {f1+en_edge/2} {vdd}
+ {f2-w2-en_edge/2} {vdd} {f2-w2+en_edge/2} 0 {f2-en_edge/2} 0 {f2+en_edge/2} {vdd}
+ {f3-w3-en_edge/2} {vdd} {f3-w3+en_edge/2} 0 {f3-en_edge/2} 0 {f3+en_edge/2} {vdd}
+ {f4-w4-en_edge/2} {vdd} {f4-w4+en_edge/2} 0 {f4-en_edge/2} 0 {f4+en_edge/2} {vdd}
+ {f5-w5-en_edge/2} {vdd} {f5-w5+en_edge/2} 0 {f5-en_edge/2} 0 {f5+en_edge/2} {vdd}
+ {f6-w6-en_edge/2} {vdd} {f6-w6+en_edge/2} 0 {f6-en_edge/2} 0 {f6+en_edge/2} {vdd}
+ {f7-w7-en_edge/2} {vdd} {f7-w7+en_edge/2} 0 {f7-en_edge/2} 0 {f7+en_edge/2} {vdd})
XFAST vdd_f en_f held_mixer

* Slow ramp, en raised after vdd has settled, then pulled low for 0.5 us
VSLOW vdd_s 0 PWL(0 0 {ramp_slow} {vdd})
VENS en_s 0 PWL(0 0 {ramp_slow+en_delay} 0 {ramp_slow+en_delay+10n} {vdd}
+ {s1-ws-en_edge/2} {vdd} {s1-ws+en_edge/2} 0 {s1-en_edge/2} 0 {s1+en_edge/2} {vdd})
XSLOW vdd_s en_s held_mixer

* The final gate value, for the record
VFIN final_gate 0 {gp_final}

* Supply as a share of its final value
BFRF frac_f 0 V={v(vdd_f)/vdd}
BFRS frac_s 0 V={v(vdd_s)/vdd}

* Flag samples outside 1 % of the final values
* The en-low stretches are flagged too, so that every window holds at least one falling edge.
.func outside(gate, final) {abs(gate - final) > 0.01*final}
.func low(rise, width) {(time > rise - width - 10n)*(time < rise)}
BOUTF out_f 0 V={outside(v(xfast.xm.g_p), gp_final) + outside(v(xfast.xm.g_n), gn_final)
+ + low(f1, w1) + low(f2, w2) + low(f3, w3) + low(f4, w4) + low(f5, w5) + low(f6, w6) + low(f7, w7)}
BOUTS out_s 0 V={outside(v(xslow.xm.g_p), gp_final) + outside(v(xslow.xm.g_n), gn_final)
+ + low(s1, ws)}

.save v(frac_f) v(frac_s) v(out_f) v(out_s) v(final_gate) v(xfast.xm.g_p) v(xfast.xm.g_n) v(xslow.xm.g_p)

.control
set num_threads=1
* Final values: the operating point of the fast copy with its supply and en held high. This replaces a
* third, steady copy that the transient carried along: at tt_1v80_27C with lp low it gave the same
* gate (833.17 mV), the settling time within 1.2 ns (2888.5 against 2889.7 ns) and each en-low within
* 18 ns, and its transient took 64 s against 238 s, both on a shared machine.
alterparam held=1
reset
op
let gp_op = v(xfast.xm.g_p)
let gn_op = v(xfast.xm.g_n)
print gp_op gn_op
alterparam held=0
alterparam gp_final=$&gp_op
alterparam gn_final=$&gn_op
reset
* Steps of up to 20 ns, where the default held them to 2 ns: at tt_1v80_27C with lp low the settling time
* moved from 2893 ns at 10 ns steps to 2890 ns, and each en-low by at most 14 ns, in half the time
tran 2n 30u 0 20n

* Time the ramps from 90 % of supply
meas tran supply_fast when v(frac_f)=0.9 rise=1
meas tran supply_slow when v(frac_s)=0.9 rise=1
meas tran last_fast when v(out_f)=0.5 fall=last from=0 to=$&close0
meas tran last_slow when v(out_s)=0.5 fall=last from=0 to=$&close_ramp
meas tran gate_final find v(final_gate) at=29u
let settle_fast_ns = (last_fast - supply_fast)*1e9
let settle_slow_ns = (last_slow - supply_slow)*1e9
print settle_fast_ns settle_slow_ns

* Time each en-low sequence from its rise
meas tran last_f1 when v(out_f)=0.5 fall=last from=$&close0 to=$&close1
meas tran last_f2 when v(out_f)=0.5 fall=last from=$&close1 to=$&close2
meas tran last_f3 when v(out_f)=0.5 fall=last from=$&close2 to=$&close3
meas tran last_f4 when v(out_f)=0.5 fall=last from=$&close3 to=$&close4
meas tran last_f5 when v(out_f)=0.5 fall=last from=$&close4 to=$&close5
meas tran last_f6 when v(out_f)=0.5 fall=last from=$&close5 to=$&close6
meas tran last_f7 when v(out_f)=0.5 fall=last from=$&close6 to=$&close7
meas tran last_s1 when v(out_s)=0.5 fall=last from=$&close_ramp to=$&close_s
let settle_low10_ns = (last_f1 - rise1)*1e9
let settle_low20_ns = (last_f2 - rise2)*1e9
let settle_low30_ns = (last_f3 - rise3)*1e9
let settle_low45_ns = (last_f4 - rise4)*1e9
let settle_low60_ns = (last_f5 - rise5)*1e9
let settle_low80_ns = (last_f6 - rise6)*1e9
let settle_low120_ns = (last_f7 - rise7)*1e9
let settle_low500_ns = (last_s1 - rise_s)*1e9
print settle_low500_ns settle_low10_ns settle_low20_ns settle_low30_ns settle_low45_ns settle_low60_ns settle_low80_ns settle_low120_ns

* Take the worst of the sweep, then of every sequence
let settle_glitch_ns = max(max(max(settle_low10_ns, settle_low20_ns), max(settle_low30_ns, settle_low45_ns)), max(max(settle_low60_ns, settle_low80_ns), settle_low120_ns))
let settle_ns = max(max(settle_fast_ns, settle_slow_ns), max(settle_low500_ns, settle_glitch_ns))
print settle_glitch_ns

* A gate still outside 1 % when its window closes has not settled, whatever its last entry
meas tran open_f0 find v(out_f) at=$&close0
meas tran open_f1 find v(out_f) at=$&close1
meas tran open_f2 find v(out_f) at=$&close2
meas tran open_f3 find v(out_f) at=$&close3
meas tran open_f4 find v(out_f) at=$&close4
meas tran open_f5 find v(out_f) at=$&close5
meas tran open_f6 find v(out_f) at=$&close6
meas tran open_ramp find v(out_s) at=$&close_ramp
let final_index = length(v(out_f)) - 1
let end_out = v(out_f)[final_index] + v(out_s)[final_index] + open_f0 + open_f1 + open_f2 + open_f3
let end_out = end_out + open_f4 + open_f5 + open_f6 + open_ramp
if end_out > 0.5
  echo "startup: a gate is outside 1 % of its final value when its record or window ends"
  print open_f0 open_f1 open_f2 open_f3 open_f4 open_f5 open_f6 open_ramp
else
  print settle_ns
end
.endc
