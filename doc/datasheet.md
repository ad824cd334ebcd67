# sacupmixer datasheet

This page is generated. `make datasheet` (`python -m sacupmixer.datasheet`) wrote it on 2026-12-26 and rewrites it on every run, so do not edit it by hand. Its figures come from the signoff run of 2026-12-26 (`signoff run signoff/sacupmixer.toml`), and from the page's own runs under `build/datasheet`. Each table and plot names its run and the view that the run simulated. Every extracted view is capacitance only.

The signoff run simulated the bias block and the core as extracted, the coil as a schematic, and the runs of this page simulate the core and the bias block as extracted, the coil as a schematic. Note that signoff labels every row of its values file 'schematic', whatever its netlists.

## Design

sacupmixer is a double-balanced upconversion mixer for the transmit path of a 2.4 GHz radio in SKY130. It carries a differential baseband of 1 to 40 MHz onto a 2.44 GHz LO. Four NMOS transconductors take the baseband on their gates and drive a tuned tank from their drains, through one cascode on each output. Their sources have no tail. Each pair's common source is the output of a CMOS inverter chain driven by one LO phase, so a pair conducts while its chain output is low. Both devices of a pair switch together, which keeps the switching noise in common mode at the output. The cascodes' gates sit on vdd, so the tank's swing above the supply falls across them and not across a conducting transconductor.

The quad's devices are sky130_fd_pr__nfet_01v8_lvt, 168/0.6 um in 48 fingers each. The cascodes are sky130_fd_pr__nfet_01v8, 200/0.15 um in 32 fingers each. The core contains the quad with its cascodes, both LO chains and the trim bank, whose switches sit at mid-supply while off and near 0.2 V while on, from one divider. The bias block holds the reference, the replica, the gate resistors, the coupling capacitors and the start-up bypass. Both are drawn (core 149 by 125 um, bias block 158 by 192 um). The centre-tapped coil sits outside both. It is a lumped model of 8 nH across at a Q of 8, because the PDK has no inductor.

The tank is trimmed once for each process at 1.8 V and 27 C, to the largest response at 2.45 GHz, and that code is held at every corner of the process. The codes below are those that the conversion bench chose in the signoff run of 2026-12-26 (`signoff run signoff/sacupmixer.toml`).

| Corner | Process | vdd | Temperature | Resistors and capacitors | Trim code |
|---|---|---|---|---|---|
| tt_1v80_27C | tt | 1.80 V | 27 C | typical | 4 |
| ss_1v62_85C | ss | 1.62 V | 85 C | high res, high cap | 3 |
| ss_1v62_n40C | ss | 1.62 V | -40 C | high res, high cap | 3 |
| ff_1v98_n40C | ff | 1.98 V | -40 C | low res, low cap | 5 |

### Ports

| Port | Direction | Function | Pin capacitance |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain. vdd also feeds the coil's centre tap | |
| bb_p, bb_n | input | baseband, 1 to 40 MHz, AC coupled on chip, from a 50 ohm differential source | 1.07 pF (bb_p), 1.07 pF (bb_n), at 10 MHz |
| lo_p, lo_n | input | complementary rail-to-rail LO at 2.44 GHz, 50 % duty. The figures hold for each input driven through at most 100 ohm with 10-90 % edges of 40 ps or faster at every corner. Slower edges lose gain at the slow low-supply corners, and much slower edges stop conversion there | 85 fF (56.5 fF of gate, 28.3 fF of wiring) |
| trim0, trim1, trim2 | input | static tank code at vdd levels, binary with trim2 as the most significant bit. Code 4 is the untrimmed default | static, not measured |
| en | input | static enable at vdd level. Low turns the bias off and parks both source rails at vdd, so only leakage flows with the LO running. After an en-low of any length the gates settle within 1 % within 5 us of en rising | static, not measured |
| lp | input | static current mode at vdd level. High runs the quad at about half its current, for less supply power at a lower gain. Set it while en is low | static, not measured |
| out_p, out_n | output | RF output at vdd DC, for the PA driver, whose input is 150 fF to vss on each side and 2 kohm across | 25.9 fF (out_p), 26.7 fF (out_n) to vss, core wiring |

The baseband figure is the imaginary part of the input admittance at 10 MHz over 2πf, from an AC run of this page at tt_1v80_27C on the core and the bias block as extracted, the coil as a schematic. The pin is driven through its 25 ohm leg while the other leg sits on its own 25 ohm, the LO is held with one pair conducting, and the outputs carry the coil and the PA-driver load. With pair A on the pins read 1.071 and 1.074 pF, and with pair B on 1.071 and 1.074 pF. The table gives the larger of each. The parallel resistance is 1.05 Mohm or more.

The lo figure adds the gate load that `make size` prints for tt to the wiring summed from every C card on the pin in the extracted core. The output figure sums the C cards from out_p and from out_n to vss in the extracted core. It leaves out the cascodes' drain junctions, which the PDK's device model carries, and the couplings to other nets of the core, which bring the wiring to 135.7 fF on out_p and 133.3 fF on out_n. No AC reading of the outputs is given, because at 2.44 GHz with the tank in place it shows the tank and not a pin capacitance.

## Results

Every figure in this table is from the signoff run of 2026-12-26 (`signoff run signoff/sacupmixer.toml`), on the bias block and the core as extracted, the coil as a schematic. The rows whose source is the model come from the behavioural model bench. Its noise figure is an estimate from .noise with the LO frozen in each state and the simulated switching function, because ngspice has no periodic noise analysis. Its IIP3 reads above the transistors' two-tone transients wherever both were run, so the IIP3 row's margin is not the circuit's margin, and the two-tone transients were not run on this core. The margin is the distance to the specification's limit in the row's unit, positive where the row is met. A stretch row gates nothing, and a row that the specification takes at fewer corners is marked not taken at the others.

| Row | Limit | tt_1v80_27C | ss_1v62_85C | ss_1v62_n40C | ff_1v98_n40C | Worst | Margin | Status | Source |
|---|---|---|---|---|---|---|---|---|---|
| cg_10m_typical | at least 5 dB | 10.486 dB | not taken | not taken | not taken | 10.486 dB | +5.486 dB | met | extracted core |
| cg_10m_corners | at least 2 dB | 10.486 dB | 7.535 dB | 7.881 dB | 13.440 dB | 7.535 dB | +5.535 dB | met | extracted core |
| cg_flatness | at most 1 dB | 0.195 dB | 0.215 dB | 0.224 dB | 0.089 dB | 0.224 dB | +0.776 dB | met | extracted core |
| iip3 | at least 5 dBm | 14.33 dBm | 13.24 dBm | 12.38 dBm | 14.80 dBm | 12.38 dBm | +7.38 dBm | met | model, extracted core |
| nf_ssb | at most 15 dB | 12.397 dB | 14.443 dB | 11.582 dB | 10.542 dB | 14.443 dB | +0.557 dB | met | model, extracted core |
| nf_ssb_stretch | at most 12 dB | 12.397 dB | 14.443 dB | 11.582 dB | 10.542 dB | 14.443 dB | -2.443 dB | missed (stretch) | model, extracted core |
| model_agreement | at most 1 dB | 0.211 dB | 0.013 dB | 0.550 dB | 0.190 dB | 0.550 dB | +0.450 dB | met | model, extracted core |
| lo_feedthrough | at most -15 dBc | -34.4 dBc, worst of 20 samples | not taken | not taken | not taken | -34.4 dBc | +19.4 dBc | met | extracted core |
| lo_feedthrough_stretch | at most -25 dBc | -34.4 dBc, worst of 20 samples | not taken | not taken | not taken | -34.4 dBc | +9.4 dBc | met (stretch) | extracted core |
| power | at most 25 mW | 21.37 mW | not taken | not taken | not taken | 21.37 mW | +3.63 mW | met | extracted core |
| bias_startup | at most 5000 ns | 2889 ns | 3141 ns | 3276 ns | 2762 ns | 3276 ns | +1724 ns | met | extracted core |

## Conversion gain against baseband frequency

![conversion gain against baseband frequency](datasheet_gain.png)

Conversion gain to the upper sideband for a 0.1 V peak tone at each corner's trim code, from the transient runs of this page on the core and the bias block as extracted, the coil as a schematic. Each point is read over one cycle of its tone after 10 ns, in `build/datasheet/CORNER/gain_F`.

| Corner | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 40 MHz | Spread |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 10.54 dB | 10.53 dB | 10.51 dB | 10.49 dB | 10.43 dB | 10.29 dB | 0.25 dB |
| ss_1v62_85C | 7.60 dB | 7.58 dB | 7.56 dB | 7.53 dB | 7.48 dB | 7.32 dB | 0.28 dB |
| ss_1v62_n40C | 7.94 dB | 7.93 dB | 7.91 dB | 7.88 dB | 7.82 dB | 7.66 dB | 0.29 dB |
| ff_1v98_n40C | 13.45 dB | 13.45 dB | 13.44 dB | 13.44 dB | 13.42 dB | 13.35 dB | 0.10 dB |

## Tank and trim

![tank impedance against frequency for each trim code](datasheet_tank.png)

Differential impedance across out_p and out_n for each trim code, from the trim search of this page at tt_1v80_27C on the core and the bias block as extracted, the coil as a schematic (AC, with the LO held so that pair A conducts). The dashed line is the LO. The search chose code 4, as in the signoff run.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Resonance | 3.010 GHz | 2.828 GHz | 2.676 GHz | 2.545 GHz | 2.432 GHz | 2.332 GHz | 2.244 GHz | 2.165 GHz |
| At 2.45 GHz | 333 ohm | 413 ohm | 514 ohm | 605 ohm | 606 ohm | 516 ohm | 414 ohm | 334 ohm |

## Noise figure estimate

![SSB noise figure estimate against offset](datasheet_noise.png)

SSB noise figure estimate at 1, 10 and 40 MHz offset at each corner (left), and the terms of the noise factor at ss_1v62_85C, the worst corner, stacked at each offset (right). The figures come from the model bench in the signoff run of 2026-12-26 (`signoff run signoff/sacupmixer.toml`), on the bias block and the core as extracted, the coil as a schematic. They are estimates from .noise with the LO frozen in each state, combined through the simulated switching function, with the tank's noise taken at RF.

| Corner | 1 MHz | 10 MHz | 40 MHz |
|---|---|---|---|
| tt_1v80_27C | 12.40 dB | 11.65 dB | 11.63 dB |
| ss_1v62_85C | 14.44 dB | 14.05 dB | 14.04 dB |
| ss_1v62_n40C | 11.58 dB | 11.10 dB | 11.08 dB |
| ff_1v98_n40C | 10.54 dB | 9.27 dB | 9.23 dB |

## Two-tone spectrum

The two-tone transients of `make two-tone` (about 100 CPU minutes for each corner and level) were not run for this page, so it gives no transistor-level two-tone figure. The model's IIP3 at every corner is in the Results table.

## Bias start-up

![gate bias against time for both start-up sequences](datasheet_startup.png)

Gate bias v(g_p) for both sequences of the startup bench at tt_1v80_27C, from a run of this page on the core and the bias block as extracted, the coil as a schematic, with the LO held static. With a 200 ns ramp and en tied to vdd the gates are within 1 % 337 ns after vdd reaches 90 %. With a 20 us ramp and en raised 0.5 us after it they are within 1 % 2889 ns after vdd reaches 90 %. The worst of every sequence, en-lows included, is 2889 ns.

The startup_lp bench runs the same sequences with lp tied to each copy's supply, against the held operating point with lp high: 523 ns after the 200 ns ramp, 3086 ns after the 20 us ramp and 3086 ns at worst, drawn faint in the plot.

## Low-current mode

With lp high the bias block puts R_low in series with the reference resistor, and each quad device conducts about half its normal current. The mode saves supply power at the cost of gain, noise and linearity. lp is static. Set it while en is low, so that the start-up bypass settles the gates when en rises. With en high the gates follow a change of lp only through their 1.5 Mohm resistors, so allow them their 30 us time constant to settle.

The rows below are the project's own, from the signoff run of 2026-12-26 (`signoff run signoff/sacupmixer.toml`), on the bias block and the core as extracted, the coil as a schematic. The low bench runs the model with lp high, which searches the trim, converts a 0.1 V peak tone at 10 MHz on the transistors at the chosen code and takes the supply power over 20 LO cycles with the baseband at bias.

| Row | Limit | tt_1v80_27C | ss_1v62_85C | ss_1v62_n40C | ff_1v98_n40C | Worst | Margin | Status | Source |
|---|---|---|---|---|---|---|---|---|---|
| low_power | at most 18 mW | 17.78 mW | not taken | not taken | not taken | 17.78 mW | +0.22 mW | met | extracted core |
| low_gain | at least 5 dB | 8.236 dB | not taken | not taken | not taken | 8.236 dB | +3.236 dB | met | extracted core |
| low_gain_corners | at least 2 dB | 8.236 dB | 5.069 dB | 5.345 dB | 11.241 dB | 5.069 dB | +3.069 dB | met | extracted core |
| low_iip3 | at least 5 dBm | 12.28 dBm | 11.51 dBm | 11.36 dBm | 12.61 dBm | 11.36 dBm | +6.36 dBm | met | model, extracted core |
| low_nf_ssb | at most 15 dB | 13.334 dB | 15.811 dB | 12.749 dB | 11.063 dB | 15.811 dB | -0.811 dB | missed | model, extracted core |
| low_model_agreement | at most 1 dB | 0.364 dB | 0.052 dB | 0.665 dB | 0.405 dB | 0.665 dB | +0.335 dB | met | model, extracted core |

At tt_1v80_27C the low bench chose trim code 4 and printed a quad on-current of 1.652 mA a device while it conducts, a supply power of 17.78 mW and a conversion gain of 8.24 dB. The model gave 7.87 dB of gain, an IIP3 of +12.3 dBm and an NF estimate of 13.3 dB at the worst offset. With lp low the same run gave 21.37 mW and 10.49 dB there.

## Layout

![core layout](core_layout.png)

![bias block layout](bias_layout.png)

The pictures are the drawn core, as `make core` writes it, and the drawn bias block, as `make bias` writes it.

## Operating limits

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Baseband | 1 to 40 MHz, 0.1 V peak differential |

The supply and temperature ranges are those of the locked corners. Nothing on this page was simulated outside them.

### Input level

The specification's tone is 0.1 V peak differential at the bb pins, -10 dBm into 50 ohm. The two-tone transients of `make two-tone` (about 100 CPU minutes for each corner and level) were not run for this page, so it gives no transistor-level two-tone figure.

### Enable and supply ramp

Hold en low until vdd has settled, then raise it. The gate-bias resistors are 1.5 Mohm on 20 pF, so a bypass closes across them for 0.8 to 1.6 us after en rises, timed by an RC copy of en. Any en-low empties that copy within a few ns, and the bias turns off only once it has, so an en-low of any length is followed by a pulse of at least half its full width. The startup bench's en-low sequences (10 to 120 ns and 0.5 us, supply steady) are in the bias_startup row, and the same with lp high in low_startup. If en is tied to vdd and vdd ramps slowly, the copy follows en and the pulse is spent before the bias is alive.

The table gives the time from vdd at 90 % to both gates within 1 % of a steady copy, with en tied to vdd and a linear ramp from 0 V, from `benches/ramp.sp` in the runs of this page on the core and the bias block as extracted, the coil as a schematic. The specification's bias_startup limit is 5000 ns.

| Ramp | tt_1v80_27C | ss_1v62_85C | ss_1v62_n40C | ff_1v98_n40C |
|---|---|---|---|---|
| 0.2 us | 338 ns | 579 ns | 745 ns | 198 ns |
| 0.5 us | 270 ns | 511 ns | 701 ns | 136 ns |
| 1 us | 208 ns | 427 ns | 635 ns | 117 ns |
| 2 us | 223 ns | 395 ns | 665 ns | 179 ns |
| 5 us | not settled after 8500 ns | not settled after 8500 ns | not settled after 8500 ns | not settled after 8500 ns |
| 10 us | not settled after 9000 ns | not settled after 9000 ns | not settled after 9000 ns | not settled after 9000 ns |
| 20 us | not settled after 10000 ns | not settled after 10000 ns | not settled after 10000 ns | not settled after 10000 ns |

| Corner | Longest ramp with en tied to vdd |
|---|---|
| tt_1v80_27C | 2 us |
| ss_1v62_85C | 2 us |
| ss_1v62_n40C | 2 us |
| ff_1v98_n40C | 2 us |

You may tie en to vdd only where vdd ramps from 0 V to its final value in 2 us or less. A ramp counts at a corner only where it and every shorter ramp of the list settle within the limit there, so the true limit lies between 2 and 5 us.

### Device voltages at ff_1v98_n40C

The drains sit at vdd through the coil and swing above it. The table gives the peak voltages at ff_1v98_n40C, where the drains swing most, over one cycle of a 10 MHz tone, taken as two half cycles each read from 10 ns after its start, for each tone level. Every MOS of the netlists is probed. The swing-carrying MOS are those whose drain or source carries the output swing, such as the quad and the trim bank's switches, and each figure is the largest drain-source, gate-drain or gate-source voltage of its class, with the device and terminal pair that set it. The junction figure is the most forward bias of any drain or source junction.

The table comes from the stress bench, run once for each tone with `signoff sim signoff/sacupmixer.toml stress --corner ff_1v98_n40C --at stress_tone=V` in the runs of this page, on the core and the bias block as extracted, the coil as a schematic. The bench chose trim code 5 by its own trim search.

| Tone | Largest on a swing-carrying MOS | Largest on any other MOS | Most forward junction |
|---|---|---|---|
| 0.1 V peak | 1.830 V gate-source, xc.x75 (nfet_01v8 6.5/0.15) | 2.065 V drain-source, xc.x14 (nfet_01v8 3.75/0.15) | 0.085 V, xc.x41 (pfet_01v8 3.75/0.15) |
| 0.2 V peak | 1.830 V gate-source, xc.x75 (nfet_01v8 6.5/0.15) | 2.067 V drain-source, xc.x14 (nfet_01v8 3.75/0.15) | 0.087 V, xc.x41 (pfet_01v8 3.75/0.15) |
| 0.3 V peak | 1.830 V gate-source, xc.x75 (nfet_01v8 6.5/0.15) | 2.069 V drain-source, xc.x14 (nfet_01v8 3.75/0.15) | 0.089 V, xc.x41 (pfet_01v8 3.75/0.15) |

The project's own rows hold every swing-carrying MOS to 1.98 V, the supply's maximum (stress_swing), and every other MOS to 2.08 V, which allows 0.1 V of switching overshoot at the inverters' edges (stress_other). For comparison, the kit's rating for its 1.8 V devices is 1.95 V, taken from the SkyWater SKY130 PDK documentation, Device Details, in the pages of the 1.8V NMOS FET, the 1.8V low-VT NMOS FET and the 1.8V PMOS FET, under Operating Voltages where SPICE models are valid.

No swing-carrying MOS reaches 1.98 V up to 0.3 V peak, the largest tone of the table.

## Missing from this run

Every run finished, and every input was read.

## Run

The runs of this page took 309.5 CPU minutes in 39.6 minutes, 8 simulations at a time. Their decks, logs and records are under `build/datasheet`.
