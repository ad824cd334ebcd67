# sacupmixer

sacupmixer is a double-balanced upconversion mixer for the transmit path of a 2.4 GHz radio in SKY130. It carries a 1 to 40 MHz differential baseband onto a 2.44 GHz LO. Four NMOS transconductors take the baseband on their gates and drive a tuned tank from their drains, through one cascode on each output. Their sources have no tail. Each pair's common source is the output of a CMOS inverter chain driven by one LO phase, so a pair conducts while its chain output is low. Both devices of a pair switch together, which keeps the switching noise and glitches in common mode at the output.

The circuit is transistor level on the sky130A kit, with the kit's MIM capacitors and poly resistors. The quad is the kit's low-threshold nfet_01v8_lvt, 168/0.6 um in 48 fingers a device, chosen for its flicker noise and sized for linearity at the fast cold corner. The cascodes are nfet_01v8, 200/0.15 um in 32 fingers, with their gates on vdd, so the quad's drains sit a Vgs below the supply and the tank's swing above vdd falls across the cascodes. The trim bank holds an off branch's switch at mid-supply and an on branch's near 0.2 V, so no device of the output path sees more than the supply. The core (quad with its cascodes, both LO chains and the trim bank) and the bias block are drawn, and the benches simulate their extracted netlists. The coil is a lumped model because the kit has no inductor, and it sits outside both.

```
                bb_p   bb_n
                  |      |                                      vdd (centre tap)
   +--------+     v      v                                          |
   |  bias  |---->[ 20 pF coupling, 1.5 Mohm gate   ]            +---+---+
   +--------+     [ resistors, start-up bypass      ]            |  coil |  8 nH across, Q 8
       ^ en, lp        |g_p     |g_n                            +---+---+
                       v        v                                   |
 lo_p -->[ lo_chain A ]--cs_a-->+------+--d_p--[casc]--out_p--+-----+----+--> out_p
                                | quad |                      | trim     |
 lo_n -->[ lo_chain B ]--cs_b-->+------+--d_n--[casc]--out_n--+ bank     +--> out_n
                                                                trim[2:0]
         core = quad with cascodes + two lo_chain + trim_bank (drawn)
```

## Results

Every figure below is from the `signoff run signoff/sacupmixer.toml` of 2026-12-26 (10:07 to 10:27) on the shorter rails and the balanced chains, with the benches' CPU time cut (SIGNOFF OPEN: 17 of 18 spec items and 3 of 3 faults, with the low-current mode's NF at ss_1v62_85C open in `signoff/pending`). It simulated the extracted core and bias block (capacitance only) with the coil as a schematic, and the final `.ci/run` repeats it on the same circuits and benches. signoff's table marks every row 'on the schematic', while its notes name only the coil as simulated with no layout. The NF figures are estimates from the model bench: frozen-LO `.noise`, the switching function from the simulated source rails, and the tank's noise at RF. The datasheet (`doc/datasheet.md`) is written from this run and from its own 59 simulations on the same circuits (`python -m sacupmixer.datasheet --parallel 8 --without-two-tone`, 2026-12-26), without the two-tone transients, which were not run again for this core (see Model). Every figure of this README is from the 2026-12-26 run, or names its own run.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| cg_10m_typical | at least 5 dB | 10.49 dB | tt_1v80_27C | extracted core and bias |
| cg_10m_corners | at least 2 dB | 7.54 dB (worst, from 7.54 to 13.44) | ss_1v62_85C | extracted core and bias |
| cg_flatness | at most 1 dB | 0.22 dB (worst, from 0.09 to 0.22) | ss_1v62_n40C | extracted core and bias |
| iip3 | at least +5 dBm, model | +12.4 dBm (worst, from +12.4 to +14.8) | ss_1v62_n40C | model on the extracted core and bias |
| nf_ssb | at most 15 dB | 14.44 dB (worst, from 10.54 to 14.44) | ss_1v62_85C | model on the extracted core and bias |
| nf_ssb_stretch | at most 12 dB, stretch | missed, 14.44 dB | ss_1v62_85C | model on the extracted core and bias |
| model_agreement | at most 1 dB | 0.55 dB (worst, from 0.01 to 0.55) | ss_1v62_n40C | model against the extracted core and bias |
| lo_feedthrough | at most -15 dBc | -34.4 dBc (worst of 20 samples, from -57.8 to -34.4) | tt_1v80_27C | extracted core and bias |
| lo_feedthrough_stretch | at most -25 dBc, stretch | met, -34.4 dBc | tt_1v80_27C | extracted core and bias |
| power | at most 25 mW | 21.37 mW | tt_1v80_27C | extracted core and bias |
| bias_startup | at most 5000 ns | 3276 ns (worst, from 2762 to 3276) | ss_1v62_n40C | extracted core and bias |
| stress_swing, the project's own | at most 1.98 V | 1.830 V | ff_1v98_n40C | extracted core and bias |
| stress_other, the project's own | at most 2.08 V | 2.065 V | ff_1v98_n40C | extracted core and bias |

The limits are the specification's, except the two device-voltage rows, which are the project's own (see Device voltages). The chains were balanced on the extracted core for the NF at ss_1v62_85C, where the pairs now conduct together for 6.3 % of the LO period (21.9 % before), and nf_ssb has 0.56 dB of margin there (14.82 dB before). The rest of the chains' spread over temperature is left as a gap at ss_1v62_n40C, which costs that corner 1.1 dB of gain and 0.14 dB of NF. The plan's 13.5 dB is still missed after three recorded attempts (`signoff/pending`, nf-ssb-plan).

Each mismatch sample draws its random values device by device in netlist order, so any change to the number or order of devices gives every sample new values.

The noise estimate at each offset, from the same run:

| Corner | 1 MHz | 10 MHz | 40 MHz | Overlap of the pairs | c |
|---|---|---|---|---|---|
| tt_1v80_27C | 12.4 dB | 11.7 dB | 11.6 dB | 4.7 % | 0.602 |
| ss_1v62_85C | 14.4 dB | 14.1 dB | 14.0 dB | 6.2 % | 0.567 |
| ss_1v62_n40C | 11.6 dB | 11.1 dB | 11.1 dB | none, 22.7 % gap | 0.468 |
| ff_1v98_n40C | 10.5 dB | 9.3 dB | 9.2 dB | none, and no gap | 0.615 |

At ss_1v62_85C and 1 MHz the quad's white noise is 18.0 of a noise factor of 27.8, the tank and the cascodes 5.2, the source 2.1, the gate network 1.3 and the quad's flicker 1.1.

## Device voltages

signoff checks no voltage across devices, so the stress bench does. It reads the netlist that signoff simulates, probes every MOS of the core and the bias block (the extracted core's unnamed nets under their extracted names), converts a 0.1 V peak tone at 10 MHz at the corner's trim code, and prints the largest drain-source, gate-drain or gate-source voltage of each model and size over one baseband cycle, run as two half cycles side by side (the second with its tone inverted) and each read from 10 ns after its start. A MOS whose drain or source carries the output swing (the quad, the cascodes and the bank's switches in both states) is held to 1.98 V, the supply's maximum. Every other MOS is held to 2.08 V, the supply plus an allowance of 0.1 V for the overshoot at the inverters' edges. Both rows are taken at ff_1v98_n40C, where the swing and the supply are largest.

Runs of the stress bench at ff_1v98_n40C for each tone, made by the datasheet's generator for the page of 2026-12-26 (`signoff sim ... stress --at stress_tone=V`, extracted core and bias block, coil as a schematic, trim code 5):

| Tone | Bank switch | Cascode, drain-source | Quad | Every other MOS | Most forward junction |
|---|---|---|---|---|---|
| 0.1 V peak | 1.830 V, gate-source of an on switch | 1.240 V | 1.250 V, gate-source | 2.065 V, a chain's switch NMOS at an LO edge | 0.085 V, a chain's switch PMOS at an LO edge |
| 0.2 V peak | 1.830 V | 1.583 V | 1.298 V, gate-source | 2.067 V | 0.087 V |
| 0.3 V peak | 1.830 V | 1.813 V | 1.375 V, drain-source | 2.069 V | 0.089 V |

No swing-carrying MOS reaches 1.98 V up to 0.3 V peak, because the output's swing compresses as the cascodes leave saturation at its low excursion (see the two-tone runs below). With the chains balanced for less overlap, a source rail rises further above vdd as its pair turns off, so the switch NMOS holds 2.065 V at an LO edge (2.030 V with the earlier chains), 15 mV inside the project's allowance. Before the cascodes the conducting quad held 2.302 V and the bank's off switches 2.303 V at 0.1 V peak (`doc/failures/device-voltages-above-supply.md`), and no bank junction is forward biased now.

The cascodes leave the quad its headroom at the slow corner. In a transient of the mixer at ss_1v62_85C with the 0.1 V peak tone at code 3 (extracted core and bias block, coil as a schematic, run for this record), the conducting quad devices keep at least 0.63 V drain-source against a saturation voltage of 0.24 V, and the cascodes at least 0.60 V against 0.11 V. The quad's drain nodes sit at 0.75 V there, 0.70 V at ss_1v62_n40C and 0.92 V at tt.

## Model

`python -m sacupmixer.model` is the mixer's behavioural model. With no arguments it is signoff's model bench, and it simulates the transistors' 10 MHz conversion at the same corner and code beside its own gain (one tone cycle as two half cycles run side by side, the second with its tone inverted), which gives model_agreement. Every coefficient comes from a DC, AC or `.noise` run at the corner:

- conversion gain, g1 · R_diff · e / π, with g1 from a DC sweep of a quad device at its operating point, R_diff the transimpedance from the quad's drain nodes through the cascodes to the outputs, from an AC run with the chosen code and a test current at the drains, and e from the simulated source rails;
- IIP3, from the third-order expression of the low-noise, high-linearity upconversion mixer paper (Section II.C), g3/4 − g2²·Ro/(1 + 2·g1·Ro), with the drain-side terms from the swing of the quad's drain nodes, which the same AC run gives. Each pair's Taylor coefficients are taken at its simulated source voltage along the LO cycle, from a sweep of a quad device's drain current over gate, drain and source voltage, and Ro from a DC sweep of the switch with the pair's current. The intercept is the per-tone differential peak at the bb pins referred to 50 ohm;
- the SSB NF estimate at 1, 10 and 40 MHz with its terms, from `.noise` with the LO frozen in each state.

To see the model at one corner with its two-tone products, run for example:

```
.venv/bin/python -m sacupmixer.model --two-tone 9.5e6 10.5e6 --corner ff --level -10
```

The corner is a name from the corner table or a process alone, the kit is read from `PDK_ROOT`, and `--view schematic` takes the schematics of the core and the bias block instead of their extraction (`signoff extract signoff/sacupmixer.toml core bias` writes that). `--low` runs the model in the low-current mode. The run takes under a minute on the schematic and about two on the extracted views. A corner that does not exist, a frequency that is not positive, a count of tones other than two or a missing kit ends it with a message and exit status 1.

The two-tone transients (`python -m sacupmixer.two_tone`, which `make two-tone` runs) were not run again on the core with the balanced chains, because each takes about 100 CPU minutes. The last ones, one process for each corner and level on the cascoded core before the chains were balanced (2026-12-25, extracted core and bias block, coil as a schematic, 2 us of whole cycles), against the model bench of that core's signoff run:

| Corner | Level | Transistors | Model | Difference | IM3 slope from -16 to -10 dBm |
|---|---|---|---|---|---|
| tt_1v80_27C | -16 dBm | +13.27 dBm | +14.27 dBm | 1.00 dB | |
| tt_1v80_27C | -10 dBm | +13.03 dBm | +14.27 dBm | 1.24 dB | 3.07 to 3.11 dB/dB |
| ff_1v98_n40C | -16 dBm | +11.76 dBm | +14.76 dBm | 3.00 dB | |
| ff_1v98_n40C | -10 dBm | +8.06 dBm | +14.76 dBm | 6.70 dB | 4.22 to 4.32 dB/dB |

Each run took 87 to 104 CPU minutes. At tt the transistors sit 1.0 dB under the model, as before the cascodes (0.81 dB), because the switching transitions add third order that the model's DC sweeps do not carry (`doc/failures/iip3-model-on-state.md`). At ff_1v98_n40C the cascodes are the limit. Their gates sit on vdd, so the quad's drains sit near 1.1 V, and a 0.2 V peak input (the peak of the two tones at -10 dBm) swings each output down to 0.94 V, which leaves a cascode 0.05 V of drain-source and out of saturation. The IM3 products then rise faster than third order, and the model, which holds the cascodes' transfer linear, reads 3 dB high even at -16 dBm. The specification's IIP3 row, taken from the model, is met at every corner (+12.4 dBm worst, at ss_1v62_n40C, on the core with the balanced chains). The model's IIP3 reads above the transistors' two-tone transients wherever both were run, so its margin is not the circuit's margin, and the two-tone transients were not run on this core. On the earlier core the transistors gave +11.76 dBm at ff_1v98_n40C at -16 dBm per tone. `signoff/pending` lists the large-signal shortfall (two-tone-large-signal) with a cascode gate bias below vdd as the fix to try.

The power bench printed, at tt in the signoff run above, a quad on-current of 3.00 mA per device and a source-rail low level of 39.3 mV beside the replica's 39.4 mV. The bias now turns off about 50 ns after en falls, once the en re-arm is complete, so the bench reads the supply current with en low and the LO running 100 ns after the fall: 3.04 uA. The conversion bench chose trim code 4 at tt (code 3 for ss, 5 for ff) and put the code 0, 4 and 7 resonances at 3.01, 2.43 and 2.17 GHz at tt.

The crossing runs (`make crossing`) put the short benches, the stress bench among them, at four corners that the locked ones leave out. Their figures and misses are in `doc/crossing.md`, from a run on the cascoded core before the rails were shortened and the chains balanced, which was not repeated on this core.

Open rows, the figures still off the plan and the parts not built yet are listed, each with its reason, in `signoff/pending`, which CI prints.

## Layout

![core layout](doc/core_layout.png)

The core is 149.2 by 124.8 um (18,620 um², against the plan's 150 by 100 um; each chain's row grew by 9.7 um with its wider enable PMOS), drawn by `sacupmixer/layout.py`, which shares its drawing primitives with the bias block's script in `sacupmixer/draw.py` and reads the cells through the project's SPICE reader. The quad sits in the middle in two rows, pair B above pair A with their drains facing each other and dummies at both ends. Each row reads its pair's two devices in the order X Y Y X Y X X Y, so both devices of a pair share their centroid and the row mirrors into itself with d_p and d_n exchanged. Each column's two drains share one riser onto m4 tracks for d_p and d_n, which swap sides once at the centre so that each source rail couples to both alike, and the two cascodes sit mirrored at the ends of those tracks. Each source strip of a row carries its own m2 island, and the islands of a pair join on an m3 rail along the row's outer edge. Its chain's switch, drawn in four segments under the row, reaches that rail with one m3 patch from the outer half of each segment, so no plate covers the gate trunks, the drains or the ring. The outputs run as mirror images on m5 to the trim bank above chain B, and the bank's divider and level selectors sit in the corners beside the cascodes and chain B.

`make core` prints the drawn gate resistance of each quad device (6.02 to 6.21 ohm, r_g·gm 0.137 at most), the source-rail resistance (0.289 ohm worst, at most 0.3) and the output routes through the cascodes (3.79 ohm worst), and writes them beside the GDS, where the model reads the gate resistance. `signoff run signoff/core.toml` passes DRC (KLayout and Magic), LVS, extraction, the switch's Ro on the extracted core (6.55 ohm at tt, at most 10) and a planted layout fault. Extracted, each source rail carries 122 fF of wiring (176 fF under the earlier plate, 208 fF before that), each drain node 139 fF, each output 133 to 136 fF, each chain's drive node 88 fF and each lo input 28 fF.

The trim bank's 50 kohm bias resistors are drawn as ten series segments, and the kit's model gives each segment its own head, so the drawn resistor simulates at 59.4 kohm against the schematic's 50.7 kohm (an ngspice operating point of both on the kit's model at tt). LVS merges the segments by length and does not report this. Every extracted figure includes it, and the resistors only need to stay far above a unit's reactance, about 0.5 kohm at 2.44 GHz. The divider's segments move its levels the same way: on the extracted core the mid level sits at 0.506 of vdd and the low level at 0.19 to 0.24 V over the corners (operating points of the mixer with the extracted core and bias block).

![bias block layout](doc/bias_layout.png)

The bias block is 157.9 by 200.5 um (31,669 um²), most of it the two coupling banks, each 16 units of 25 um square with the m3_2 units stacked over the m3_1 units. Each side's bank, gate resistor and bypass gate are drawn once and placed again as their mirror image about the block's centre line, so g_p and g_n carry 27.27 and 27.49 fF to vss. The replica's devices sit side by side, and the en re-arm's five devices sit in the logic row beside the pulse gate. The 1.5 Mohm gate resistors are 20 series segments each. R_ref and R_low stay one segment each, because the kit's model gives every segment a head of about 220 ohm, which would move the bias off its fit. `make bias` draws it and runs `signoff run signoff/bias.toml`, which passes DRC, LVS, extraction and its one row: both gates settle within 1 % of the replica's gate 779 ns after en rises at ss_1v62_n40C (the worst corner, at most 5000 ns).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| bb_p, bb_n | input | baseband, 1 to 40 MHz, AC coupled on chip, from a 50 ohm differential source |
| lo_p, lo_n | input | complementary rail-to-rail LO at 2.44 GHz, 50 % duty. The figures hold for each input driven through at most 100 ohm with 10-90 % edges of 40 ps or faster at every corner. Slower edges lose gain at the slow low-supply corners, and much slower edges stop conversion there. Each input loads the LO buffer with 85 fF (56.5 fF of gate and 28 fF of extracted wiring) |
| trim0, trim1, trim2 | input | static tank code at vdd levels, binary, code 4 is the untrimmed default |
| en | input | static enable at vdd level. Low turns the bias off and parks both source rails at vdd, so only leakage flows with the LO running. After an en-low of any length the gates settle within 1 % within 5 us of en rising. en must stay low until vdd has settled (see below) |
| lp | input | static current mode at vdd level. Low is the normal mode. High runs each quad device at about half its current (see Low-current mode). Set it while en is low |
| out_p, out_n | output | RF output at vdd DC, for the PA driver (150 fF to vss on each side, 2 kohm across) |

The gate-bias resistors are 1.5 Mohm on 20 pF, a 30 us time constant, so a bypass closes across them for 0.8 to 1.6 us after en rises. The pulse is timed by an RC copy of en, en_late. When en falls, a 4/0.15 um NMOS empties en_late within 5 ns, which re-arms the pulse, and the bias turns off only once en_late is below about 0.5 V, because the reference PMOS and the bias pull-down take NOR(en, en_late). The pulse ends when en_late passes 0.94 to 1.10 V, so a pulse that follows any fall of the bias lasts at least half its full width, and an en glitch too short to empty en_late leaves the bias where it was. The startup bench pulls en low for 10, 20, 30, 45, 60, 80 and 120 ns and for 0.5 us with the supply steady, at every corner, and the gates settle within 1 % at most 251 ns after en rises (ss_1v62_n40C, the 0.5 us en-low), inside the specification's bias_startup figure (`doc/failures/en-glitch-runt-pulse.md`).

If en is tied to vdd and vdd ramps slowly, en_late follows en and the pulse is lost before the bias is alive. Raise en only once vdd has settled. With en tied to vdd, a linear ramp from 0 V of 2 us or less settles the gates within the specification's start-up limit at every corner, and a 5 us ramp does not (`benches/ramp.sp` in the datasheet's runs of 2026-12-25 on the earlier core, extracted core and bias block, coil as a schematic; not repeated on this core).

## Low-current mode

With lp high, the bias block puts a second resistor, R_low, in series with R_ref, and each quad device conducts 0.55 of its normal current at tt. A 288/0.15 um PMOS shorts R_low while lp is low. It sits at the top of the reference branch, where its gate has the whole supply as drive, so it drops 1.4 mV and costs the normal mode 0.1 % of the quad's current. `make size` fits R_low's length (33.9 um at 1.41 um wide) by bisection on the quad's simulated on-current at tt with lp high, with the cascodes in place.

The mode is judged at every corner by rows of the project's own, on the extracted core and bias block, by the `low` bench. It runs the model with lp high, which searches the trim, and beside it converts a 0.1 V peak tone at 10 MHz on the transistors at the chosen code and takes the supply power over 20 LO cycles with the baseband at bias. The limits are the specification's bars for the normal mode: gain at least 5 dB at tt and 2 dB at every corner, and its IIP3, NF and agreement limits at every corner. The power is held to 18 mW at tt.

| Row | Limit | tt_1v80_27C | ss_1v62_85C | ss_1v62_n40C | ff_1v98_n40C |
|---|---|---|---|---|---|
| low_power | at most 18 mW | 17.78 mW | not taken | not taken | not taken |
| low_gain | at least 5 dB | 8.24 dB | not taken | not taken | not taken |
| low_gain_corners | at least 2 dB | 8.24 dB | 5.07 dB | 5.35 dB | 11.24 dB |
| low_iip3 | at least +5 dBm, model | +12.3 dBm | +11.5 dBm | +11.4 dBm | +12.6 dBm |
| low_nf_ssb | at most 15 dB, model estimate | 13.33 dB | 15.81 dB, missed | 12.75 dB | 11.06 dB |
| low_model_agreement | at most 1 dB | 0.36 dB | 0.05 dB | 0.67 dB | 0.41 dB |
| low_startup | at most 5000 ns | 3086 ns | 3367 ns | 3341 ns | 2877 ns |

These figures are from the signoff run of the Results section. The quad runs at 1.65 mA a device at tt while it conducts (3.00 mA with lp low). The NF estimate misses its row at ss_1v62_85C, where the reference branch gives the quad 28 % less current than at tt, and that row stands in `signoff/pending` with its figure. The mode's current is as much as its 18 mW row at tt leaves. Its NF at ss_1v62_85C falls by about 5.5 dB a decade of quad current, so 15 dB there needs about 0.75 of the normal current, near 19.9 mW at tt. `python -m sacupmixer.model --corner tt --low` prints the model in this mode. Set lp while en is low, so that the start-up bypass settles the gates when en rises. With en high, the gates follow a change of lp only through their 1.5 Mohm resistors, so allow them their 30 us time constant.

The startup_lp bench runs the start-up bench's sequences with lp tied to vdd, against the operating point of a copy held on with lp high, and its low_startup row holds it to the specification's start-up limit at every corner: the gates settle within 2877 to 3367 ns (worst at ss_1v62_85C, the 20 us ramp), against 2762 to 3276 ns with lp low.

## Tools

You need these on the path:

| Tool | Used for |
|---|---|
| ngspice (45) | every simulation |
| the sky130A kit under `PDK_ROOT` | device models and Magic's device generator |
| Magic, netgen, KLayout | drawing the core's devices, DRC, extraction and LVS, through `signoff` |
| `signoff` | the project's sign-off |
| python3 (3.11 or newer) with venv | sizing, measurement, layout, the model and the benches' post-processing |

`signoff` is the project's sign-off command. It runs the benches at every locked corner, holds each figure to the specification's limits and prints a verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## User guide

Run the targets from the project's root. Each one builds `.venv` first if it is missing.

| Target | What it does |
|---|---|
| `make tables` | sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8 at the four corners and writes gm/ID, fT and FO4 inverter-delay tables under `build/tables` |
| `make size` | sizes every device from the tables, runs the trim unit's Q and fits R_ref and R_low, and rewrites `cells/sizes.spice` |
| `make core` | draws the core into `build/core/core.gds` and runs `signoff run signoff/core.toml` (DRC, LVS, extraction, its row and its fault) |
| `make bias` | draws the bias block into `build/bias/bias.gds` and runs `signoff run signoff/bias.toml` |
| `make bench CORNER=ss_1v62_85C` | runs each bench at one corner through `signoff sim`, drawing the core first if needed |
| `make two-tone` | two-tone IIP3 transients of the extracted core at tt and ff_1v98_n40C, at -16 and -10 dBm per tone |
| `make datasheet` | writes `doc/datasheet.md` and its plots, running the signoff run and the two-tone transients first if their results are missing (`python -m sacupmixer.datasheet --without-two-tone` writes the page without the transients and says so on it) |
| `make crossing` | the short benches and the stress bench at the crossing corners, written to `doc/crossing.md` |
| `make test` | runs the tests (`.venv/bin/python -m pytest -q`) |
| `make check` | runs `signoff run` on every configuration in `signoff/` |

`make size` needs the tables, and takes about two minutes because R_ref and R_low are fitted by bisection on the quad's simulated on-current at tt. It also takes the trim bank's switch as the narrowest whose unit, with the MIMs that keep the 52 fF LSB, has a Q of at least 40 at 2.44 GHz at ss_1v62_85C with its terminals on the low level (52/0.15 um in 8 fingers, Q 46.8). The generated `cells/sizes.spice` is committed, so you only need to run it after a change to the tables or the sizing rules. The simulation, the layout script and signoff's view of the cells all read that one file.

The test command is `.venv/bin/python -m pytest -q`. CI (`.ci/run`) builds its own venv, runs the tests, draws the core and the bias block, prints `signoff/pending` and then runs `signoff run` on each configuration.

### Corners

| Corner | Process | vdd | Temperature |
|---|---|---|---|
| tt_1v80_27C | tt | 1.80 V | 27 C |
| ss_1v62_85C | ss, high res and cap | 1.62 V | 85 C |
| ss_1v62_n40C | ss, high res and cap | 1.62 V | -40 C |
| ff_1v98_n40C | ff, low res and cap | 1.98 V | -40 C |

### Benches

| Bench | What it runs | Figures |
|---|---|---|
| conversion | trim search at 1.8 V and 27 C for the corner's process, then transients with 0.1 V peak tones at 10 and 40 MHz | cg_10m_db, cg_40m_db, flatness_db, trim_code, code 0, 4 and 7 resonances |
| feedthrough | 50 LO cycles with the baseband at bias and code 4, then a 40 MHz reference tone of 0.1 V peak in the same record (its gain is 0.09 to 0.22 dB below the 10 MHz gain, so the figure reads that much higher), in one mismatch sample | lo_feedthrough_dbc |
| power | 20 LO cycles after settling, then en low with the LO running, read 100 ns after the fall | power_mw, quad_on_ma, cs_low_mv, replica_rs_mv, en_low_ua |
| low | the model bench's runs, and beside them the transistors' 10 MHz conversion (two half cycles, as in the model bench) and the supply power over 20 LO cycles, each with lp high | cg_10m_db, power_mw, quad_on_ma, cg_error_db and every figure of the model |
| startup | a 200 ns ramp with en following vdd, then en pulled low for 10 to 120 ns seven times, and a 20 us ramp with en raised 0.5 us after it, then en pulled low for 0.5 us, all with lp low; the ramps are timed from 90 % of supply and each en-low from its rise, against the gates' values at the operating point of the fast copy held on (supply and en high), taken before the transient; the bench prints no settle_ns if a gate is outside 1 % when its window or the record ends | settle_ns, the worst of every sequence, and each sequence's time |
| startup_lp | the startup bench's sequences from the same shared file (`benches/startup.spice`), with lp following each copy's supply as en does, against the held operating point with lp high | the startup bench's figures, in the low-current mode |
| stress | trim search, then a 0.1 V peak tone at 10 MHz with every MOS of the netlist probed | swing_max_v, other_max_v, junction_forward_v, the worst device of each model and size with its terminal pair |
| model | trim search, frozen-LO `.noise` with each pair on at 1, 10 and 40 MHz and at RF with the tank, the transimpedance from the quad's drains across 2.2 to 2.7 GHz, the quad's gm against its source voltage, 10 LO cycles of the source rails after 10 to settle, a quad device's drain current over gate, drain and source voltage, the switch's Ro, and the transistors' 10 MHz conversion at the same code as two half cycles side by side, which run beside the model's own runs; the source rails' record runs beside the frozen runs | nf_ssb_db, iip3_dbm, cg_error_db, nf at each offset with every term, g1, g2, g3, Ro, each third-order term, the model's and the transistors' gain, c, e, α_s, α_d, the overlap and the gap |
| bias_op (signoff/bias.toml) | the extracted bias block alone, loaded by the quad's gates, against a copy held at its operating point | settle_ns |
| ro (signoff/core.toml) | the extracted core alone with pair A held on and its gate bias swept | switch_ro_ohm |

Every bench drives the LO through 100 ohm with 40 ps edges and the baseband through 25 ohm a leg, and loads the outputs with the PA driver's input.

## Repository

```
cells/       one block a file, with sizes.spice written by make size
benches/     ngspice decks, the shared fixture and load, the crossing configuration
sacupmixer/  tables, sizing, the SPICE reader, both layouts and their drawing primitives, sideband measurement,
             model, conversion, device voltages, two-tone, crossing runs and the datasheet
signoff/     configurations (the mixer, the core, the bias block), locked limits, pending rows
doc/         datasheet and its plots (written by make datasheet), design review, crossing record, layout pictures and failure notes
tests/       tests, their cases and the planted faults
```

The design review is in `doc/design_review.rst`, and each design failure met so far has a note in `doc/failures/`.
