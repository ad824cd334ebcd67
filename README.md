# sacupmixer

sacupmixer is a double-balanced upconversion mixer for the transmit path of a 2.4 GHz radio in SKY130. It carries a 1 to 40 MHz differential baseband onto a 2.44 GHz LO. Four NMOS transconductors take the baseband on their gates and drive a tuned tank from their drains. Their sources have no tail. Each pair's common source is the output of a CMOS inverter chain driven by one LO phase, so a pair conducts while its chain output is low. Both devices of a pair switch together, which keeps the switching noise and glitches in common mode at the output.

The circuit is transistor level on the sky130A kit, with the kit's MIM capacitors and poly resistors. The quad is the kit's low-threshold nfet_01v8_lvt, 168/0.6 um in 48 fingers a device, chosen for its flicker noise and sized for linearity at the fast cold corner. The core (quad, both LO chains and the trim bank) and the bias block are drawn, and the benches simulate their extracted netlists. The coil is a lumped model because the kit has no inductor, and it sits outside both.

```
                bb_p   bb_n
                  |      |                              vdd (centre tap)
   +--------+     v      v                                  |
   |  bias  |---->[ 20 pF coupling, 1.5 Mohm gate   ]    +---+---+
   +--------+     [ resistors, start-up bypass      ]    |  coil |  8 nH across, Q 8
       ^ en, lp        |g_p     |g_n                    +---+---+
                       v        v                           |
 lo_p -->[ lo_chain A ]--cs_a-->+--------+---out_p------+---+----+--> out_p
                                |  quad  |              | trim   |
 lo_n -->[ lo_chain B ]--cs_b-->+--------+---out_n------+ bank   +--> out_n
                                                          trim[2:0]
         core = quad + two lo_chain + trim_bank (drawn)
```

## Results

Every figure below is from the `signoff run signoff/sacupmixer.toml` that `make datasheet` ran in a clean clone on 2026-12-25 (SIGNOFF PASS), on the extracted core and bias block (capacitance only) with the coil as a schematic. The final `.ci/run` repeats that run on the same circuits and benches. signoff's table marks every row 'on the schematic', while its notes name only the coil as simulated with no layout. The NF figures are estimates from the model bench: frozen-LO `.noise`, the switching function from the simulated source rails, and the tank's noise at RF. The datasheet (`doc/datasheet.md`) gives every row at every corner with its margin.

| Row | Specification's limit | Figure | Where | Source |
|---|---|---|---|---|
| cg_10m_typical | at least 5 dB | 10.00 dB | tt_1v80_27C | extracted core and bias |
| cg_10m_corners | at least 2 dB | 7.17 dB (worst, from 7.17 to 12.68) | ss_1v62_85C | extracted core and bias |
| cg_flatness | at most 1 dB | 0.09 dB (worst, from 0.01 to 0.09) | ss_1v62_n40C | extracted core and bias |
| iip3 | at least +5 dBm, model | +10.8 dBm (worst, from 10.8 to 13.5) | ss_1v62_n40C | model on the extracted core and bias |
| nf_ssb | at most 15 dB | 14.4 dB (worst, from 10.6 to 14.4) | ss_1v62_85C | model on the extracted core and bias |
| nf_ssb_stretch | at most 12 dB, stretch | missed, 14.4 dB | ss_1v62_85C | model on the extracted core and bias |
| model_agreement | at most 1 dB | 0.38 dB (worst, from 0.08 to 0.38) | tt_1v80_27C | model against the extracted core and bias |
| lo_feedthrough | at most -15 dBc | -33.2 dBc (worst of 20 samples, from -55.2 to -33.2) | tt_1v80_27C | extracted core and bias |
| lo_feedthrough_stretch | at most -25 dBc, stretch | met, -33.2 dBc | tt_1v80_27C | extracted core and bias |
| power | at most 25 mW | 22.3 mW | tt_1v80_27C | extracted core and bias |
| bias_startup | at most 5000 ns | 3284 ns (worst, from 2759 to 3284) | ss_1v62_n40C | extracted core and bias |

Each mismatch sample draws its random values device by device in netlist order, and the bias block comes before the core, so the two devices added to it for the low-current mode gave every sample new values for the quad. The worst feedthrough moved from -36.7 to -33.2 dBc between the runs before and after that change. The bench's step change, made at the same time, had moved the first six samples by 0.09 dB at most on the earlier circuit.

The noise estimate at each offset, from the same run:

| Corner | 1 MHz | 10 MHz | 40 MHz | Overlap of the pairs | c |
|---|---|---|---|---|---|
| tt_1v80_27C | 12.4 dB | 11.7 dB | 11.7 dB | 15.6 % | 0.608 |
| ss_1v62_85C | 14.4 dB | 14.0 dB | 14.0 dB | 23.4 % | 0.580 |
| ss_1v62_n40C | 11.0 dB | 10.5 dB | 10.5 dB | none, 5.5 % gap | 0.506 |
| ff_1v98_n40C | 10.6 dB | 9.3 dB | 9.3 dB | 7.8 % | 0.620 |

In the signoff run of 2026-12-25 before the bias block was drawn, at ss_1v62_85C and 1 MHz the quad's white noise was 20.5 of a noise factor near 28, the source 2.1, the tank 2.6, the gate network 1.4 and the quad's flicker 1.0.

## Model

`python -m sacupmixer.model` is the mixer's behavioural model. With no arguments it is signoff's model bench, and it simulates the transistors' 10 MHz conversion at the same corner and code beside its own gain, which gives model_agreement. Every coefficient comes from a DC, AC or `.noise` run at the corner:

- conversion gain, g1 · R_diff · e / π, with g1 from a DC sweep of a quad device at its operating point, the tank's impedance from an AC run with the chosen code, and e from the simulated source rails;
- IIP3, from the third-order expression of the low-noise, high-linearity upconversion mixer paper (Section II.C), g3/4 − g2²·Ro/(1 + 2·g1·Ro), with the drain-side terms from the tank's swing. Each pair's Taylor coefficients are taken at its simulated source voltage along the LO cycle, from a sweep of a quad device's drain current over gate, drain and source voltage, and Ro from a DC sweep of the switch with the pair's current. The intercept is the per-tone differential peak at the bb pins referred to 50 ohm;
- the SSB NF estimate at 1, 10 and 40 MHz with its terms, from `.noise` with the LO frozen in each state.

To see the model at one corner with its two-tone products, run for example:

```
.venv/bin/python -m sacupmixer.model --two-tone 9.5e6 10.5e6 --corner ff --level -10
```

The corner is a name from the corner table or a process alone, the kit is read from `PDK_ROOT`, and `--view schematic` takes the schematics of the core and the bias block instead of their extraction (`signoff extract signoff/sacupmixer.toml core bias` writes that). `--low` runs the model in the low-current mode. The run takes under a minute on the schematic and about two on the extracted views. A corner that does not exist, a frequency that is not positive, a count of tones other than two or a missing kit ends it with a message and exit status 1.

The two-tone transients (`make two-tone`, extracted core, bias block and coil as schematics, 2 us of whole cycles at -16 dBm per tone) against the model bench (`signoff sim`, same views, 2026-12-25):

| Corner | Transistors | Model | Difference | Paper's expression in the on state alone |
|---|---|---|---|---|
| tt_1v80_27C | +12.72 dBm | +13.53 dBm | 0.81 dB | +15.14 dBm |
| ff_1v98_n40C | +11.91 dBm | +12.10 dBm | 0.19 dB | +15.12 dBm |

At -10 dBm per tone the transients gave +12.95 and +12.03 dBm, with IM3 slopes of 2.91 to 2.97 dB/dB between the two levels, and each run took 69 to 85 CPU minutes. The expression in the on state alone reads 2.4 to 3.2 dB high. The switching transitions (where each pair's g3 and source impedance leave their on-state values) and, at ff_1v98_n40C, the drain side at the largest swing make up most of that, as `doc/failures/iip3-model-on-state.md` explains. The model's worst corner is ss_1v62_n40C at +10.8 dBm, where the pairs leave a 5.5 % gap in each cycle.

In that earlier run the power bench also printed, at tt, a quad on-current of 2.98 mA per device, a source-rail low level of 39.0 mV beside the replica's 37.1 mV, and 0.82 uA of supply current with en low and the LO running. With the low-current switch in the bias block, that last figure reads 2.47 uA (`signoff sim` at tt), because the bench reads it 20 ns after en falls while the switch's well junctions still discharge. In runs of the extracted bias block alone, the supply current with en low was 19 nA after 200 ns, with or without the switch. The conversion bench chose trim code 4 at tt (code 3 for ss, 5 for ff) and put the code 0, 4 and 7 resonances at 3.19, 2.47 and 2.17 GHz at tt.

The crossing runs (`make crossing`) put the short benches at four corners that the locked ones leave out, and record the device voltages at ff_1v98_n40C. Their figures and misses are in `doc/crossing.md`. Note that at 1.98 V and -40 C the quad's drain-source voltage reaches 2.31 V with a 0.1 V peak tone, against the 1.95 V of the kit's device pages.

Open rows, the figures still off the plan and the parts not built yet are listed, each with its reason, in `signoff/pending`, which CI prints.

## Layout

![core layout](doc/core_layout.png)

The core is 198 by 65 um (12,863 um², against the plan's 100 by 100 um). The quad's pairs are common centroid in two rows (A B B A over B A A B) with dummies at both ends, each chain's switch NMOS sits against its pair's source bus, and the outputs cross once at the quad's centre so that each source rail couples equally to both. `make core` prints the drawn gate resistance of each quad device (5.06 to 5.43 ohm), the source-rail resistance (0.21 ohm worst) and the output routes (2.3 ohm worst), and writes them beside the GDS, where the model reads the gate resistance. `signoff run signoff/core.toml` passes DRC (KLayout and Magic), LVS, extraction, the switch's Ro on the extracted core (6.55 ohm at tt, at most 10) and a planted layout fault.

The trim bank's 50 kohm bias resistors are drawn as ten series segments, and the kit's model gives each segment its own head, so the drawn resistor simulates at 59.4 kohm against the schematic's 50.7 kohm (an ngspice operating point of both on the kit's model at tt). LVS merges the segments by length and does not report this. Every extracted figure includes it, and the resistors only need to stay far above a unit's reactance, about 0.5 kohm at 2.44 GHz.

![bias block layout](doc/bias_layout.png)

The bias block is 158 by 203 um (32,051 um²), most of it the two coupling banks, each 16 units of 25 um square with the m3_2 units stacked over the m3_1 units. Each side's bank, gate resistor and bypass gate are drawn once and placed again as their mirror image about the block's centre line, so g_p and g_n carry 27.27 and 27.57 fF to vss and 0.006 fF to each other (extracted with the low-current switch in place). The replica's devices sit side by side. The 1.5 Mohm gate resistors are 20 series segments each. R_ref and R_low stay one segment each, because the kit's model gives every segment a head of about 220 ohm, which would move the bias off its fit. `make bias` draws it and runs `signoff run signoff/bias.toml`, which passes DRC, LVS, extraction and its one row: both gates settle within 1 % of the replica's gate 781 ns after en rises at ss_1v62_n40C (the worst corner, at most 5000 ns). With the drawn block in place, `signoff sim` gave 2906 ns of start-up at tt (2890 ns with the schematic) and 3286 ns at ss_1v62_n40C (3245 ns), and a conversion gain of 10.00 dB at tt.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| bb_p, bb_n | input | baseband, 1 to 40 MHz, AC coupled on chip, from a 50 ohm differential source |
| lo_p, lo_n | input | complementary rail-to-rail LO at 2.44 GHz, 50 % duty. Each input loads the LO buffer with 86 fF (58 fF of gate and 28 fF of extracted wiring) |
| trim0, trim1, trim2 | input | static tank code at vdd levels, binary, code 4 is the untrimmed default |
| en | input | static enable at vdd level. Low turns the bias off and parks both source rails at vdd, so only leakage flows with the LO running. en must stay low until vdd has settled (see below) |
| lp | input | static current mode at vdd level. Low is the normal mode. High runs each quad device at about half its current (see Low-current mode). Set it while en is low |
| out_p, out_n | output | RF output at vdd DC, for the PA driver (150 fF to vss on each side, 2 kohm across) |

The gate-bias resistors are 1.5 Mohm on 20 pF, a 30 us time constant, so a bypass closes across them for about 1 us after en rises. The pulse is timed by an RC copy of en. If en is tied to vdd and vdd ramps slowly, the copy follows en and the pulse is lost before the bias is alive. A run at tt with a 20 us ramp left the gates at 26 % of their value when vdd reached 90 %. Raise en only once vdd has settled. With en tied to vdd, a linear ramp from 0 V of 1 us or less settles the gates within the specification's start-up limit at every corner, and a 2 us ramp does not at ss_1v62_n40C and ff_1v98_n40C (`benches/ramp.sp` in the datasheet's runs of 2026-12-25, extracted core and bias block, coil as a schematic).

## Low-current mode

With lp high, the bias block puts a second resistor, R_low, in series with R_ref, and each quad device conducts about half its normal current. A 288/0.15 um PMOS shorts R_low while lp is low. It sits at the top of the reference branch, where its gate has the whole supply as drive, so it drops 1.4 mV and costs the normal mode 0.1 % of the quad's current. `make size` fits R_low's length (46.56 um at 1.41 um wide) by bisection on the quad's simulated on-current at tt with lp high.

The mode is judged by five rows of the project's own at tt, on the extracted core and bias block, by the `low` bench. It runs the model with lp high, which searches the trim, then converts a 0.1 V peak tone at 10 MHz on the transistors at the chosen code and takes the supply power over 20 LO cycles with the baseband at bias. The limits are the specification's own bars for the normal mode, except the power, which must fall below 18 mW.

| Row | Limit | lp high | lp low, for comparison |
|---|---|---|---|
| low_power | at most 18 mW | 17.78 mW | 22.27 mW |
| low_gain | at least 5 dB | 7.53 dB | 10.00 dB |
| low_iip3 | at least +5 dBm, model | +11.5 dBm | +13.5 dBm |
| low_nf_ssb | at most 15 dB, model estimate | 13.4 dB | 12.4 dB |
| low_model_agreement | at most 1 dB | 0.43 dB | 0.38 dB |

These figures are from the signoff run of the Results section, at tt_1v80_27C. The quad then runs at 1.487 mA a device while it conducts (2.978 mA with lp low). The mode's start-up has not been simulated, and its rows are not taken at the other corners. `python -m sacupmixer.model --corner tt --low` prints the model in this mode. Set lp while en is low, so that the start-up bypass settles the gates when en rises. With en high, the gates follow a change of lp only through their 1.5 Mohm resistors, so allow them their 30 us time constant.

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
| `make size` | sizes every device from the tables and rewrites `cells/sizes.spice` |
| `make core` | draws the core into `build/core/core.gds` and runs `signoff run signoff/core.toml` (DRC, LVS, extraction, its row and its fault) |
| `make bias` | draws the bias block into `build/bias/bias.gds` and runs `signoff run signoff/bias.toml` |
| `make bench CORNER=ss_1v62_85C` | runs each bench at one corner through `signoff sim`, drawing the core first if needed |
| `make two-tone` | two-tone IIP3 transients of the extracted core at tt and ff_1v98_n40C, at -16 and -10 dBm per tone |
| `make datasheet` | writes `doc/datasheet.md` and its plots, running the signoff run and the two-tone transients first if their results are missing |
| `make crossing` | the short benches and the device-voltage record at the crossing corners, written to `doc/crossing.md` |
| `make test` | runs the tests (`.venv/bin/python -m pytest -q`) |
| `make check` | runs `signoff run` on every configuration in `signoff/` |

`make size` needs the tables, and takes about two minutes because R_ref and R_low are fitted by bisection on the quad's simulated on-current at tt. The generated `cells/sizes.spice` is committed, so you only need to run it after a change to the tables or the sizing rules. The simulation, the layout script and signoff's view of the cells all read that one file.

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
| feedthrough | 50 LO cycles with the baseband at bias and code 4, then a 10 MHz reference tone, in one mismatch sample | lo_feedthrough_dbc |
| power | 20 LO cycles after settling, then en low with the LO running | power_mw, quad_on_ma, cs_low_mv, replica_rs_mv, en_low_ua |
| low | the model bench's runs, the transistors' 10 MHz conversion and the supply power over 20 LO cycles, each with lp high | cg_10m_db, power_mw, quad_on_ma, cg_error_db and every figure of the model |
| startup | a 200 ns ramp with en tied to vdd, and a 20 us ramp with en raised 0.5 us after it, both timed from 90 % of supply against a copy held at its operating point; no settle_ns is printed if a gate ends the record outside 1 % | settle_ns |
| model | trim search, frozen-LO `.noise` with each pair on at 1, 10 and 40 MHz and at RF with the tank, the tank across 2.2 to 2.7 GHz, the quad's gm against its source voltage, 20 LO cycles of the source rails, a quad device's drain current over gate, drain and source voltage, the switch's Ro, and the transistors' 10 MHz conversion at the same code | nf_ssb_db, iip3_dbm, cg_error_db, nf at each offset with every term, g1, g2, g3, Ro, each third-order term, the model's and the transistors' gain, c, e, α_s, α_d, the overlap and the gap |
| bias_op (signoff/bias.toml) | the extracted bias block alone, loaded by the quad's gates, against a copy held at its operating point | settle_ns |
| ro (signoff/core.toml) | the extracted core alone with pair A held on and its gate bias swept | switch_ro_ohm |

Every bench drives the LO through 100 ohm with 40 ps edges and the baseband through 25 ohm a leg, and loads the outputs with the PA driver's input.

## Repository

```
cells/       one block a file, with sizes.spice written by make size
benches/     ngspice decks, the shared fixture and load, the crossing configuration
sacupmixer/  tables, sizing, both layouts, sideband measurement, model, conversion, two-tone, crossing runs and the datasheet
signoff/     configurations (the mixer, the core, the bias block), locked limits, pending rows
doc/         datasheet and its plots (written by make datasheet), design review, crossing record, layout pictures and failure notes
tests/       tests, their cases and the planted faults
```

The design review is in `doc/design_review.rst`, and each design failure met so far has a note in `doc/failures/`.
