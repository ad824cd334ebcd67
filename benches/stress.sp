* sacupmixer device voltages

.include ../cells/core.spice
.include ../cells/sacupmixer.spice
.include pa_load.spice
.include fixture.spice

* Tone in V peak, trim code and switch-gate probes, given as --at stress_tone=V --at stress_trim=N
* --at stress_drive=0|1. The trim code is the one that the conversion bench chose for the corner's process.
.param stress_tone=0.1 stress_trim=4 stress_drive=1
.csparam tone_pick={stress_tone}
.csparam trim_pick={stress_trim}
.csparam drive_pick={stress_drive}

* Probes on nets that keep their names once the core is extracted, except the chain's drive node.
* xdut.xc.xla.drive is the schematic's name for the gate of chain A's source switch, and holds on
* the schematic only, so an extracted core is run with stress_drive=0, which leaves the switch-gate
* figures out. The drains are read at out_p and out_n, 0.5 ohm of route beyond the quad.
.save v(out_p) v(out_n) v(xdut.g_p) v(xdut.g_n) v(xdut.xc.cs_a) v(xdut.xc.cs_b) v(xdut.xc.xla.drive) v(vdd)

.control
set num_threads=1

* Tone, differential from 25 ohm a leg, at the chosen trim code
alterparam tone=$&tone_pick
alterparam trim_code=$&trim_pick
echo "tone_v = $&tone_pick"
echo "trim_code = $&trim_pick"
echo "drive_probes = $&drive_pick"
reset

* Settle for 20 ns, then search one 10 MHz cycle for the peaks
tran 2p 120n 0 2p

* Quad, pair A (M1 on out_p and g_p, M2 on out_n and g_n)
let m1_ds_wave = abs(v(out_p) - v(xdut.xc.cs_a))
let m1_dg_wave = abs(v(out_p) - v(xdut.g_p))
let m1_gs_wave = abs(v(xdut.g_p) - v(xdut.xc.cs_a))
let m2_ds_wave = abs(v(out_n) - v(xdut.xc.cs_a))
let m2_dg_wave = abs(v(out_n) - v(xdut.g_n))
let m2_gs_wave = abs(v(xdut.g_n) - v(xdut.xc.cs_a))

* Quad, pair B (M3 on out_n and g_p, M4 on out_p and g_n)
let m3_ds_wave = abs(v(out_n) - v(xdut.xc.cs_b))
let m3_dg_wave = abs(v(out_n) - v(xdut.g_p))
let m3_gs_wave = abs(v(xdut.g_p) - v(xdut.xc.cs_b))
let m4_ds_wave = abs(v(out_p) - v(xdut.xc.cs_b))
let m4_dg_wave = abs(v(out_p) - v(xdut.g_n))
let m4_gs_wave = abs(v(xdut.g_n) - v(xdut.xc.cs_b))

* Quad drains against the substrate
let out_p_b_wave = abs(v(out_p))
let out_n_b_wave = abs(v(out_n))

* Source switch of chain A, NMOS to vss and PMOS to vdd
let msn_ds_wave = abs(v(xdut.xc.cs_a))
let msp_ds_wave = abs(v(vdd) - v(xdut.xc.cs_a))

* Peaks over the baseband cycle
meas tran m1_ds max m1_ds_wave from=20n to=120n
meas tran m1_dg max m1_dg_wave from=20n to=120n
meas tran m1_gs max m1_gs_wave from=20n to=120n
meas tran m2_ds max m2_ds_wave from=20n to=120n
meas tran m2_dg max m2_dg_wave from=20n to=120n
meas tran m2_gs max m2_gs_wave from=20n to=120n
meas tran m3_ds max m3_ds_wave from=20n to=120n
meas tran m3_dg max m3_dg_wave from=20n to=120n
meas tran m3_gs max m3_gs_wave from=20n to=120n
meas tran m4_ds max m4_ds_wave from=20n to=120n
meas tran m4_dg max m4_dg_wave from=20n to=120n
meas tran m4_gs max m4_gs_wave from=20n to=120n
meas tran out_p_b max out_p_b_wave from=20n to=120n
meas tran out_n_b max out_n_b_wave from=20n to=120n
meas tran msn_ds max msn_ds_wave from=20n to=120n
meas tran msp_ds max msp_ds_wave from=20n to=120n

* Switch gates, both driven by drive, on the schematic only
if drive_pick > 0.5
  let msn_dg_wave = abs(v(xdut.xc.cs_a) - v(xdut.xc.xla.drive))
  let msn_gs_wave = abs(v(xdut.xc.xla.drive))
  let msp_dg_wave = abs(v(xdut.xc.xla.drive) - v(xdut.xc.cs_a))
  let msp_gs_wave = abs(v(vdd) - v(xdut.xc.xla.drive))
  meas tran msn_dg max msn_dg_wave from=20n to=120n
  meas tran msn_gs max msn_gs_wave from=20n to=120n
  meas tran msp_dg max msp_dg_wave from=20n to=120n
  meas tran msp_gs max msp_gs_wave from=20n to=120n
end
.endc

.end
