# sacupmixer datasheet

This page is generated. `make datasheet` (`python -m sacupmixer.datasheet`) wrote it on 2026-12-25 and rewrites it on every run, so do not edit it by hand. Its figures come from the signoff run of 2026-12-25 (`signoff run signoff/sacupmixer.toml`), from the two-tone records of `make two-tone` and from the page's own runs under `build/datasheet`. Each table and plot names its run and the view that the run simulated. Every extracted view is capacitance only.

The signoff run simulated the bias block and the core as extracted, the coil as a schematic, and the runs of this page simulate the core and the bias block as extracted, the coil as a schematic. Note that signoff labels every row of its values file 'schematic', whatever its netlists.

## Design

sacupmixer is a double-balanced upconversion mixer for the transmit path of a 2.4 GHz radio in SKY130. It carries a differential baseband of 1 to 40 MHz onto a 2.44 GHz LO. Four NMOS transconductors take the baseband on their gates and drive a tuned tank from their drains. Their sources have no tail. Each pair's common source is the output of a CMOS inverter chain driven by one LO phase, so a pair conducts while its chain output is low. Both devices of a pair switch together, which keeps the switching noise in common mode at the output.

The quad's devices are sky130_fd_pr__nfet_01v8_lvt, 168/0.6 um in 48 fingers each. The core contains the quad, both LO chains and the trim bank. The bias block holds the reference, the replica, the gate resistors, the coupling capacitors and the start-up bypass. Both are drawn (core 198 by 65 um, bias block 158 by 203 um). The centre-tapped coil sits outside both. It is a lumped model of 8 nH across at a Q of 8, because the PDK has no inductor.

The tank is trimmed once for each process at 1.8 V and 27 C, to the largest response at 2.45 GHz, and that code is held at every corner of the process. The codes below are those that the conversion bench chose in the signoff run of 2026-12-25 (`signoff run signoff/sacupmixer.toml`).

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
| bb_p, bb_n | input | baseband, 1 to 40 MHz, AC coupled on chip, from a 50 ohm differential source | 1.06 pF (bb_p), 1.06 pF (bb_n), at 10 MHz |
| lo_p, lo_n | input | complementary rail-to-rail LO at 2.44 GHz, 50 % duty | 86 fF (57.8 fF of gate, 28.5 fF of wiring) |
| trim0, trim1, trim2 | input | static tank code at vdd levels, binary with trim2 as the most significant bit. Code 4 is the untrimmed default | static, not measured |
| en | input | static enable at vdd level. Low turns the bias off and parks both source rails at vdd, so only leakage flows with the LO running | static, not measured |
| lp | input | static current mode at vdd level. High runs the quad at about half its current, for less supply power at a lower gain. Set it while en is low | static, not measured |
| out_p, out_n | output | RF output at vdd DC, for the PA driver, whose input is 150 fF to vss on each side and 2 kohm across | 13.9 fF (out_p), 13.4 fF (out_n) to vss, core wiring |

The baseband figure is the imaginary part of the input admittance at 10 MHz over 2πf, from an AC run of this page at tt_1v80_27C on the core and the bias block as extracted, the coil as a schematic. The pin is driven through its 25 ohm leg while the other leg sits on its own 25 ohm, the LO is held with one pair conducting, and the outputs carry the coil and the PA-driver load. With pair A on the pins read 1.061 and 1.063 pF, and with pair B on 1.061 and 1.063 pF. The table gives the larger of each. The parallel resistance is 1.05 Mohm or more.

The lo figure adds the gate load that `make size` prints for tt to the wiring summed from every C card on the pin in the extracted core. The output figure sums the C cards from out_p and from out_n to vss in the extracted core. It leaves out the quad's drain junctions, which the PDK's device model carries, and the couplings to other nets of the core, which bring the wiring to 168.0 fF on out_p and 168.2 fF on out_n. No AC reading of the outputs is given, because at 2.44 GHz with the tank in place it shows the tank and not a pin capacitance.

## Results

Every figure in this table is from the signoff run of 2026-12-25 (`signoff run signoff/sacupmixer.toml`), on the bias block and the core as extracted, the coil as a schematic. The rows whose source is the model come from the behavioural model bench. Its noise figure is an estimate from .noise with the LO frozen in each state and the simulated switching function, because ngspice has no periodic noise analysis. The margin is the distance to the specification's limit in the row's unit, positive where the row is met. A stretch row gates nothing, and a row that the specification takes at fewer corners is marked not taken at the others.

| Row | Limit | tt_1v80_27C | ss_1v62_85C | ss_1v62_n40C | ff_1v98_n40C | Worst | Margin | Status | Source |
|---|---|---|---|---|---|---|---|---|---|
| cg_10m_typical | at least 5 dB | 9.999 dB | not taken | not taken | not taken | 9.999 dB | +4.999 dB | met | extracted core |
| cg_10m_corners | at least 2 dB | 9.999 dB | 7.173 dB | 8.368 dB | 12.682 dB | 7.173 dB | +5.173 dB | met | extracted core |
| cg_flatness | at most 1 dB | 0.008 dB | 0.075 dB | 0.085 dB | 0.020 dB | 0.085 dB | +0.915 dB | met | extracted core |
| iip3 | at least 5 dBm | 13.52 dBm | 12.15 dBm | 10.83 dBm | 12.09 dBm | 10.83 dBm | +5.83 dBm | met | model, extracted core |
| nf_ssb | at most 15 dB | 12.418 dB | 14.395 dB | 11.033 dB | 10.554 dB | 14.395 dB | +0.605 dB | met | model, extracted core |
| nf_ssb_stretch | at most 12 dB | 12.418 dB | 14.395 dB | 11.033 dB | 10.554 dB | 14.395 dB | -2.395 dB | missed (stretch) | model, extracted core |
| model_agreement | at most 1 dB | 0.377 dB | 0.318 dB | 0.080 dB | 0.304 dB | 0.377 dB | +0.623 dB | met | model, extracted core |
| lo_feedthrough | at most -15 dBc | -33.2 dBc, worst of 20 samples | not taken | not taken | not taken | -33.2 dBc | +18.2 dBc | met | extracted core |
| lo_feedthrough_stretch | at most -25 dBc | -33.2 dBc, worst of 20 samples | not taken | not taken | not taken | -33.2 dBc | +8.2 dBc | met (stretch) | extracted core |
| power | at most 25 mW | 22.27 mW | not taken | not taken | not taken | 22.27 mW | +2.73 mW | met | extracted core |
| bias_startup | at most 5000 ns | 2904 ns | 3146 ns | 3284 ns | 2759 ns | 3284 ns | +1716 ns | met | extracted core |

## Conversion gain against baseband frequency

![conversion gain against baseband frequency](datasheet_gain.png)

Conversion gain to the upper sideband for a 0.1 V peak tone at each corner's trim code, from the transient runs of this page on the core and the bias block as extracted, the coil as a schematic. Each point is read over one cycle of its tone after 20 ns, in `build/datasheet/CORNER/gain_F`.

| Corner | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 40 MHz | Spread |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 10.11 dB | 10.04 dB | 10.00 dB | 10.00 dB | 10.01 dB | 9.99 dB | 0.12 dB |
| ss_1v62_85C | 7.16 dB | 7.15 dB | 7.15 dB | 7.17 dB | 7.21 dB | 7.25 dB | 0.10 dB |
| ss_1v62_n40C | 8.38 dB | 8.35 dB | 8.35 dB | 8.37 dB | 8.41 dB | 8.45 dB | 0.10 dB |
| ff_1v98_n40C | 12.73 dB | 12.69 dB | 12.68 dB | 12.68 dB | 12.70 dB | 12.70 dB | 0.05 dB |

## Tank and trim

![tank impedance against frequency for each trim code](datasheet_tank.png)

Differential impedance across out_p and out_n for each trim code, from the trim search of this page at tt_1v80_27C on the core and the bias block as extracted, the coil as a schematic (AC, with the LO held so that pair A conducts). The dashed line is the LO. The search chose code 4, as in the signoff run.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Resonance | 3.188 GHz | 2.952 GHz | 2.760 GHz | 2.604 GHz | 2.470 GHz | 2.355 GHz | 2.255 GHz | 2.167 GHz |
| At 2.45 GHz | 280 ohm | 343 ohm | 426 ohm | 509 ohm | 537 ohm | 479 ohm | 391 ohm | 317 ohm |

## Noise figure estimate

![SSB noise figure estimate against offset](datasheet_noise.png)

SSB noise figure estimate at 1, 10 and 40 MHz offset at each corner (left), and the terms of the noise factor at ss_1v62_85C, the worst corner, stacked at each offset (right). The figures come from the model bench in the signoff run of 2026-12-25 (`signoff run signoff/sacupmixer.toml`), on the bias block and the core as extracted, the coil as a schematic. They are estimates from .noise with the LO frozen in each state, combined through the simulated switching function, with the tank's noise taken at RF.

| Corner | 1 MHz | 10 MHz | 40 MHz |
|---|---|---|---|
| tt_1v80_27C | 12.42 dB | 11.71 dB | 11.68 dB |
| ss_1v62_85C | 14.39 dB | 14.02 dB | 14.00 dB |
| ss_1v62_n40C | 11.03 dB | 10.50 dB | 10.48 dB |
| ff_1v98_n40C | 10.55 dB | 9.34 dB | 9.29 dB |

## Two-tone spectrum

![two-tone output spectrum around the LO](datasheet_two_tone.png)

Differential output around the LO for equal tones at 9.5 and 10.5 MHz, from the records of `make two-tone` on the core as extracted, the bias block and coil as schematics, in 0.5 MHz bins over 2 us from 20 ns. The crosses are the model's tones and third-order products for the same input, from the model bench's conversion gain at 10 MHz and its IIP3 at that corner.

| Corner | Level | Trim code | P_in per tone | Gain | IM3 over floor | IIP3, transistors | IIP3, model |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | -16 dBm | 4 | -16.00 dBm | 10.02 dB | 16.3 dB | +12.72 dBm | +13.52 dBm |
| tt_1v80_27C | -10 dBm | 4 | -10.00 dBm | 9.92 dB | 28.2 dB | +12.95 dBm | +13.52 dBm |
| ff_1v98_n40C | -16 dBm | 5 | -16.00 dBm | 12.71 dB | 18.9 dB | +11.91 dBm | +12.09 dBm |
| ff_1v98_n40C | -10 dBm | 5 | -10.00 dBm | 12.59 dB | 30.6 dB | +12.03 dBm | +12.09 dBm |

P_in is the power of one tone at the bb pins into 50 ohm. The transistors' IIP3 is the worse of the two third-order products at that level, and the floor column gives the smaller margin of a product over the bins beside it.

## Bias start-up

![gate bias against time for both start-up sequences](datasheet_startup.png)

Gate bias v(g_p) for both sequences of the startup bench at tt_1v80_27C, from a run of this page on the core and the bias block as extracted, the coil as a schematic, with the LO held static. With a 200 ns ramp and en tied to vdd the gates are within 1 % 356 ns after vdd reaches 90 %. With a 20 us ramp and en raised 0.5 us after it they are within 1 % 2904 ns after vdd reaches 90 %.

## Low-current mode

With lp high the bias block puts R_low in series with the reference resistor, and each quad device conducts about half its normal current. The mode saves supply power at the cost of gain, noise and linearity. lp is static. Set it while en is low, so that the start-up bypass settles the gates when en rises. With en high the gates follow a change of lp only through their 1.5 Mohm resistors, so allow them their 30 us time constant to settle.

The rows below are the project's own, from the signoff run of 2026-12-25 (`signoff run signoff/sacupmixer.toml`), on the bias block and the core as extracted, the coil as a schematic. The low bench runs the model with lp high, which searches the trim, converts a 0.1 V peak tone at 10 MHz on the transistors at the chosen code and takes the supply power over 20 LO cycles with the baseband at bias.

| Row | Limit | Figure | Margin | Status |
|---|---|---|---|---|
| low_power | at most 18 mW | 17.77 mW at tt_1v80_27C | +0.23 mW | met |
| low_gain | at least 5 dB | 7.531 dB at tt_1v80_27C | +2.531 dB | met |
| low_iip3 | at least 5 dBm | 11.51 dBm at tt_1v80_27C | +6.51 dBm | met |
| low_nf_ssb | at most 15 dB | 13.364 dB at tt_1v80_27C | +1.636 dB | met |
| low_model_agreement | at most 1 dB | 0.427 dB at tt_1v80_27C | +0.573 dB | met |

At tt_1v80_27C the low bench chose trim code 4 and printed a quad on-current of 1.487 mA a device while it conducts, a supply power of 17.77 mW and a conversion gain of 7.53 dB. The model gave 7.11 dB of gain, an IIP3 of +11.5 dBm and an NF estimate of 13.4 dB at the worst offset. With lp low the same run gave 22.27 mW and 10.00 dB there.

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

The specification's tone is 0.1 V peak differential at the bb pins, -10 dBm into 50 ohm. The two-tone records were taken at -16 dBm per tone (0.050 V peak) and -10 dBm per tone (0.100 V peak).

| Corner | IIP3, transistors | IIP3, model |
|---|---|---|
| tt_1v80_27C | +12.72 dBm at -16 dBm, +12.95 dBm at -10 dBm | +13.52 dBm |
| ff_1v98_n40C | +11.91 dBm at -16 dBm, +12.03 dBm at -10 dBm | +12.09 dBm |

The transistors' figures come from the two-tone records on the core as extracted, the bias block and coil as schematics, and the model's from the model bench in the signoff run of 2026-12-25 (`signoff run signoff/sacupmixer.toml`).

### Enable and supply ramp

Hold en low until vdd has settled, then raise it. The gate-bias resistors are 1.5 Mohm on 20 pF, so a bypass closes across them for about 1 us after en rises, timed by an RC copy of en. If en is tied to vdd and vdd ramps slowly, the copy follows en and the pulse is spent before the bias is alive.

The table gives the time from vdd at 90 % to both gates within 1 % of a steady copy, with en tied to vdd and a linear ramp from 0 V, from `benches/ramp.sp` in the runs of this page on the core and the bias block as extracted, the coil as a schematic. The specification's bias_startup limit is 5000 ns.

| Ramp | tt_1v80_27C | ss_1v62_85C | ss_1v62_n40C | ff_1v98_n40C |
|---|---|---|---|---|
| 0.2 us | 350 ns | 592 ns | 747 ns | 207 ns |
| 0.5 us | 281 ns | 523 ns | 704 ns | 143 ns |
| 1 us | 211 ns | 431 ns | 643 ns | 118 ns |
| 2 us | 222 ns | 394 ns | not settled after 8200 ns | not settled after 8200 ns |
| 5 us | not settled after 8500 ns | not settled after 8500 ns | not settled after 8500 ns | not settled after 8500 ns |
| 10 us | not settled after 9000 ns | not settled after 9000 ns | not settled after 9000 ns | not settled after 9000 ns |
| 20 us | not settled after 10000 ns | not settled after 10000 ns | not settled after 10000 ns | not settled after 10000 ns |

| Corner | Longest ramp with en tied to vdd |
|---|---|
| tt_1v80_27C | 2 us |
| ss_1v62_85C | 2 us |
| ss_1v62_n40C | 1 us |
| ff_1v98_n40C | 1 us |

You may tie en to vdd only where vdd ramps from 0 V to its final value in 1 us or less. A ramp counts at a corner only where it and every shorter ramp of the list settle within the limit there, so the true limit lies between 1 and 2 us.

### Device voltages at ff_1v98_n40C

The drains sit at vdd through the coil and swing above it. The table gives the peak voltages at ff_1v98_n40C, where the drains swing most, for the 10 MHz tone at each level and at trim code 5, the conversion bench's code for that corner. Each figure is the worst device of its group over one baseband cycle after 20 ns, from the device-voltage deck that the crossing configuration then held, run through `signoff sim benches/crossing.toml` in the runs of this page on the core and the bias block as extracted, the coil as a schematic. The switch's drain-gate row comes from a second run on the bias block, the core and the coil as schematics, because the chain's drive node keeps its name only in the schematic.

The rating is the 1.95 V that the crossing record takes from the SkyWater SKY130 PDK documentation, Device Details, in the pages of the 1.8V NMOS FET, the 1.8V low-VT NMOS FET and the 1.8V PMOS FET, under Operating Voltages where SPICE models are valid. The drain-gate voltage is held to the same figure, because it stresses the same gate oxide.

| Voltage | 0 V peak | 0.1 V peak | 0.2 V peak | 0.3 V peak | Reaches 1.95 V |
|---|---|---|---|---|---|
| Quad, drain-source | 2.017 V | 2.303 V | 2.671 V | 3.023 V | with no input |
| Quad, drain-gate | 1.278 V | 1.530 V | 1.950 V | 2.354 V | 0.20 V peak |
| Source switch, drain-source | 2.019 V | 2.020 V | 2.022 V | 2.025 V | with no input |
| Source switch, drain-gate (schematic) | 2.004 V | 2.004 V | 2.004 V | 2.004 V | with no input |

At 1.98 V and -40 C the quad's drain-source voltage reaches 2.30 V with a 0.1 V peak tone, against the 1.95 V rating. It is above the rating with no input at all, because the drains sit at a supply that is itself above it. The quad's drain-gate voltage reaches the rating at 0.20 V peak.

## Missing from this run

Every run finished, and every input was read.

## Run

The runs of this page took 141.4 CPU minutes in 24.8 minutes, 6 simulations at a time. Their decks, logs and records are under `build/datasheet`.
