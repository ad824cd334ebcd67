* sacupmixer bias block, gate bias against the replica

.include ../cells/quad.spice

* Supply, and en raised at 1 us once vdd has settled
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 1u 0 1.01u {vdd})

* Bias block in the normal current mode (lp low) with its baseband pins at their 0 V common mode through
* 25 ohm a leg, loaded by the quad's gates with pair A on and pair B parked at vdd as in one LO phase
RBP bb_p 0 25
RBN bb_n 0 25
XDUT bb_p bb_n g_p g_n en 0 vdd 0 bias
XQ vdd vdd g_p g_n 0 vdd vdd 0 quad

* Steady copy with en high from the start, which holds the replica's operating point
* The disturbed block's own vb dips for a few ns when the bypass opens, so it is no reference.
RRP ref_p 0 25
RRN ref_n 0 25
XREF ref_p ref_n ref_gp ref_gn vdd 0 vdd 0 bias
XQREF vdd vdd ref_gp ref_gn 0 vdd vdd 0 quad

* Flag samples where a gate is outside 1 % of the replica's operating point
BOUT out 0 V={(abs(v(g_p)-v(xref.vb)) > 0.01*v(xref.vb)) + (abs(v(g_n)-v(xref.vb)) > 0.01*v(xref.vb))}

.save v(g_p) v(g_n) v(xref.vb) v(out)

.control
set num_threads=1
tran 2n 7.02u

* Settling from en at half swing
meas tran last_out when v(out)=0.5 fall=last
let settle_ns = (last_out - 1.005e-6)*1e9

* Both gates 6 us after en
meas tran vb_v find v(xref.vb) at=7.01u
meas tran g_p_v find v(g_p) at=7.01u
meas tran g_n_v find v(g_n) at=7.01u
let gate_error_pct = 100*max(abs(g_p_v - vb_v), abs(g_n_v - vb_v))/vb_v
let gate_difference_uv = abs(g_p_v - g_n_v)*1e6
print vb_v gate_error_pct gate_difference_uv

* A gate still outside 1 % at the end of the record has not settled
let end_out = v(out)[length(v(out))-1]
if end_out > 0.5
  echo "bias_op: a gate is outside 1 % of the replica's operating point at the end of the record"
else
  print settle_ns
end
.endc

.end
