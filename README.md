# sacupmixer

sacupmixer is a double-balanced upconversion mixer for the transmit path of a 2.4 GHz radio in SKY130. It carries a 1 to 40 MHz differential baseband onto a 2.44 GHz LO. Four NMOS transconductors take the baseband on their gates and drive a tuned tank from their drains. Their sources have no tail. Each pair's common source is the output of a CMOS inverter chain driven by one LO phase, so a pair conducts while its chain output is low. Both devices of a pair switch together, which keeps the switching noise and glitches in common mode at the output.

The circuit is transistor level on the sky130A kit, with the kit's MIM capacitors and poly resistors. The coil is a lumped model because the kit has no inductor, and it sits outside the core.

```
                bb_p   bb_n
                  |      |                              vdd (centre tap)
   +--------+     v      v                                  |
   |  bias  |---->[ 20 pF coupling, 1.5 Mohm gate   ]    +---+---+
   +--------+     [ resistors, start-up bypass      ]    |  coil |  8 nH across, Q 8
       ^ en            |g_p     |g_n                    +---+---+
                       v        v                           |
 lo_p -->[ lo_chain A ]--cs_a-->+--------+---out_p------+---+----+--> out_p
                                |  quad  |              | trim   |
 lo_n -->[ lo_chain B ]--cs_b-->+--------+---out_n------+ bank   +--> out_n
                                                          trim[2:0]
         core = quad + two lo_chain + trim_bank
```

## Results

Every figure below is from the schematic (kit transistors, estimated wire loads) in the `signoff run signoff/sacupmixer.toml` of 2026-12-24, unless the row says otherwise. Nothing is extracted yet and the model is not built, so rows that the specification takes on the extracted core or the model are marked as such.

| Row | Specification's limit | Figure | Where | Source |
|---|---|---|---|---|
| cg_10m_typical | at least 5 dB | 10.30 dB | tt_1v80_27C | schematic |
| cg_10m_corners | at least 2 dB, extracted core | 7.82 dB (worst, from 7.82 to 12.87) | ss_1v62_85C | schematic; the extracted core is pending |
| cg_flatness | at most 1 dB, extracted core | 0.31 dB (worst, from 0.03 to 0.31) | ss_1v62_n40C | schematic; the extracted core is pending |
| iip3 | at least +5 dBm | not built | | model, pending |
| nf_ssb | at most 15 dB (12 dB stretch) | not built | | model, pending |
| model_agreement | at most 1 dB | not built | | model, pending |
| lo_feedthrough | at most -15 dBc (-25 dBc stretch) | -32.0 dBc (worst of 20 samples, from -56.6 to -32.0) | tt_1v80_27C | schematic |
| power | at most 25 mW | 17.4 mW | tt_1v80_27C | schematic |
| bias_startup | at most 5000 ns | 3046 ns (worst, from 2674 to 3046) | ss_1v62_n40C | schematic |

The power bench also prints, at tt, a quad on-current of 2.95 mA per device, a source-rail low level of 40.3 mV, a replica source of 36.9 mV and 0.31 uA of supply current with en low and the LO running. The conversion bench chose trim code 3 at tt and put the code 0, 4 and 7 resonances at 3.13, 2.42 and 2.12 GHz.

Open rows and parts that are not built yet are listed, each with its reason, in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| bb_p, bb_n | input | baseband, 1 to 40 MHz, AC coupled on chip, from a 50 ohm differential source |
| lo_p, lo_n | input | complementary rail-to-rail LO at 2.44 GHz, 50 % duty, under 60 fF each |
| trim0, trim1, trim2 | input | static tank code at vdd levels, binary, code 4 is the untrimmed default |
| en | input | static enable at vdd level. Low turns the bias off and parks both source rails at vdd, so only leakage flows with the LO running. en must stay low until vdd has settled (see below) |
| out_p, out_n | output | RF output at vdd DC, for the PA driver (150 fF to vss on each side, 2 kohm across) |

The gate-bias resistors are 1.5 Mohm on 20 pF, a 30 us time constant, so a bypass closes across them for about 1 us after en rises. The pulse is timed by an RC copy of en. If en is tied to vdd and vdd ramps slowly, the copy follows en and the pulse is lost before the bias is alive. A run at tt with a 20 us ramp left the gates at 26 % of their value when vdd reached 90 %. Raise en only once vdd has settled, or ramp vdd in well under 1 us with en tied to it.

## Tools

You need these on the path:

| Tool | Used for |
|---|---|
| ngspice (45) | every simulation |
| the sky130A kit under `PDK_ROOT` | device models |
| `signoff` | the project's sign-off |
| python3 (3.11 or newer) with venv | sizing, measurement and the benches' post-processing |

`signoff` is the project's sign-off command. It runs the benches at every locked corner, holds each figure to the specification's limits and prints a verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## User guide

Run the targets from the project's root. Each one builds `.venv` first if it is missing.

| Target | What it does |
|---|---|
| `make tables` | sweeps nfet_01v8 and pfet_01v8 at the four corners and writes gm/ID, fT and FO4 inverter-delay tables under `build/tables` |
| `make size` | sizes every device from the tables and rewrites `cells/sizes.spice` |
| `make bench CORNER=ss_1v62_85C` | runs each bench at one corner through `signoff sim` |
| `make test` | runs the tests (`.venv/bin/python -m pytest -q`) |
| `make check` | runs `signoff run` on every configuration in `signoff/` |

`make size` needs the tables, and takes a few minutes because R_ref is fitted by bisection on the quad's simulated on-current at tt. The generated `cells/sizes.spice` is committed, so you only need to run it after a change to the tables or the sizing rules. Both the simulation and signoff's view of the cells read that one file through `.include`.

The test command is `.venv/bin/python -m pytest -q`. CI (`.ci/run`) builds its own venv, runs the tests, prints `signoff/pending` and then runs `signoff run` on each configuration.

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
| startup | a 200 ns ramp with en tied to vdd, and a 20 us ramp with en raised 0.5 us after it, both timed from 90 % of supply against a copy held at its operating point; no settle_ns is printed if a gate ends the record outside 1 % | settle_ns |

Every bench drives the LO through 100 ohm with 40 ps edges and the baseband through 25 ohm a leg, and loads the outputs with the PA driver's input.

## Repository

```
cells/       one block a file, with sizes.spice written by make size
benches/     ngspice decks and the shared fixture and load
sacupmixer/  tables, sizing, sideband measurement, conversion bench
signoff/     configuration, locked limits, pending rows
doc/         design review and failure notes
```

The design review is in `doc/design_review.rst`, and each design failure met so far has a note in `doc/failures/`.
