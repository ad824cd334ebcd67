* sacupmixer bias start-up

.include ../cells/core.spice
.include ../cells/sacupmixer.spice
.include pa_load.spice

.param ramp_fast=200n ramp_slow=20u en_delay=0.5u

* Fast ramp with en tied to vdd
VFAST vdd_f 0 PWL(0 0 {ramp_fast} {vdd})
RBPF bb_pf 0 25
RBNF bb_nf 0 25
RLPF lo_pf 0 100
RLNF lo_nf vdd_f 100
XFAST bb_pf bb_nf lo_pf lo_nf 0 0 vdd_f vdd_f out_pf out_nf vdd_f 0 sacupmixer
XLF out_pf out_nf 0 pa_load

* Slow ramp, en raised after vdd has settled
VSLOW vdd_s 0 PWL(0 0 {ramp_slow} {vdd})
VENS en_s 0 PWL(0 0 {ramp_slow+en_delay} 0 {ramp_slow+en_delay+10n} {vdd})
RBPS bb_ps 0 25
RBNS bb_ns 0 25
RLPS lo_ps 0 100
RLNS lo_ns vdd_s 100
XSLOW bb_ps bb_ns lo_ps lo_ns 0 0 vdd_s en_s out_ps out_ns vdd_s 0 sacupmixer
XLS out_ps out_ns 0 pa_load

* Steady copy for the final value
VREF vdd_r 0 {vdd}
RBPR bb_pr 0 25
RBNR bb_nr 0 25
RLPR lo_pr 0 100
RLNR lo_nr vdd_r 100
XREF bb_pr bb_nr lo_pr lo_nr 0 0 vdd_r vdd_r out_pr out_nr vdd_r 0 sacupmixer
XLR out_pr out_nr 0 pa_load

* Supply as a share of its final value
BFRF frac_f 0 V={v(vdd_f)/vdd}
BFRS frac_s 0 V={v(vdd_s)/vdd}

* Flag samples outside 1 % of the steady copy, which holds its operating point
BOUTF out_f 0 V={(abs(v(xfast.g_p)-v(xref.g_p)) > 0.01*v(xref.g_p)) + (abs(v(xfast.g_n)-v(xref.g_n)) > 0.01*v(xref.g_n))}
BOUTS out_s 0 V={(abs(v(xslow.g_p)-v(xref.g_p)) > 0.01*v(xref.g_p)) + (abs(v(xslow.g_n)-v(xref.g_n)) > 0.01*v(xref.g_n))}

.save v(frac_f) v(frac_s) v(out_f) v(out_s) v(xref.g_p) v(xfast.g_p) v(xslow.g_p)

.control
set num_threads=1
tran 2n 30u

* Time each sequence from 90 % of supply
meas tran supply_fast when v(frac_f)=0.9 rise=1
meas tran supply_slow when v(frac_s)=0.9 rise=1
meas tran last_fast when v(out_f)=0.5 fall=last
meas tran last_slow when v(out_s)=0.5 fall=last
meas tran gate_final find v(xref.g_p) at=29u
let settle_fast_ns = (last_fast - supply_fast)*1e9
let settle_slow_ns = (last_slow - supply_slow)*1e9
let settle_ns = max(settle_fast_ns, settle_slow_ns)
print settle_fast_ns settle_slow_ns settle_ns
.endc

.end
