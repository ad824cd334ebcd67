# Crossing corners

This page is generated. `make crossing` (`python -m sacupmixer.crossing`) wrote it from the run of 2026-12-25, and rewrites it on every run, so do not edit it by hand.

The four locked corners hold the specification's rows at the typical point and at three extremes of supply (1.62 to 1.98 V), temperature (-40 to 85 C) and process. The crossing runs put the shortest bench of each block and the device-voltage bench at the crossings of those ranges that the locked corners leave out, and set the resistors and capacitors against the transistors, which moves the trim range and the bias current. CI does not run them. Every figure in the bench tables is from the extracted layout of core, bias and the schematic of coil, as signoff reported for each run.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_1v62_85C | ff | 1.62 V | 85 C | low res, low cap |
| ss_1v98_n40C | ss | 1.98 V | -40 C | high res, high cap |
| ff_1v80_27C_rc_high | ff | 1.80 V | 27 C | high res, high cap |
| ss_1v80_27C_rc_low | ss | 1.80 V | 27 C | low res, low cap |

Rows of the specification are missed at 4 points of the crossings: nf_ssb_stretch (a stretch row) at ff_1v62_85C, nf_ssb_stretch (a stretch row) at ff_1v80_27C_rc_high, nf_ssb_stretch (a stretch row) at ss_1v80_27C_rc_low, power at ss_1v98_n40C.

Each bench runs through `signoff sim benches/crossing.toml BENCH --corner NAME`, and every mark below is signoff's verdict on the specification's row at that corner.

## Power

| Corner | `power_mw` | `quad_on_ma` | `cs_low_mv` | `replica_rs_mv` | `en_low_ua` | Specification's rows |
|---|---|---|---|---|---|---|
| ff_1v62_85C | 18.27 | 2.847 | 43.03 | 43.89 | 4.672 | power met |
| ss_1v98_n40C | 26.26 | 3.174 | 34 | 33.62 | 2.803 | power missed |
| ff_1v80_27C_rc_high | 22.57 | 2.798 | 32.96 | 32.6 | 2.436 | power met |
| ss_1v80_27C_rc_low | 21.27 | 3.273 | 47.45 | 48.39 | 3.392 | power met |

The rows' limits are: power at most 25 mW. The specification takes power at tt_1v80_27C only, so its mark here shows where the design stands at the crossing.

## Start-up

| Corner | `settle_fast_ns` | `settle_slow_ns` | `settle_ns` | Specification's rows |
|---|---|---|---|---|
| ff_1v62_85C | 320.5 | 2874 | 2874 | bias_startup met |
| ss_1v98_n40C | 354.7 | 2905 | 2905 | bias_startup met |
| ff_1v80_27C_rc_high | 384.8 | 2936 | 2936 | bias_startup met |
| ss_1v80_27C_rc_low | 307.3 | 2861 | 2861 | bias_startup met |

The rows' limits are: bias_startup at most 5000 ns.

## Conversion

| Corner | `trim_code` | `f_code0_ghz` | `f_code4_ghz` | `f_code7_ghz` | `cg_10m_db` | `cg_40m_db` | `flatness_db` | Specification's rows |
|---|---|---|---|---|---|---|---|---|
| ff_1v62_85C | 5 | 3.093 | 2.546 | 2.284 | 9.061 | 8.949 | 0.112 | cg_10m_typical met, cg_10m_corners met, cg_flatness met |
| ss_1v98_n40C | 3 | 2.932 | 2.325 | 2.056 | 12.93 | 12.81 | 0.122 | cg_10m_typical met, cg_10m_corners met, cg_flatness met |
| ff_1v80_27C_rc_high | 3 | 2.952 | 2.325 | 2.052 | 11.28 | 11.16 | 0.124 | cg_10m_typical met, cg_10m_corners met, cg_flatness met |
| ss_1v80_27C_rc_low | 5 | 3.078 | 2.547 | 2.29 | 10.33 | 10.25 | 0.083 | cg_10m_typical met, cg_10m_corners met, cg_flatness met |

The rows' limits are: cg_10m_typical at least 5 dB, cg_10m_corners at least 2 dB, cg_flatness at most 1 dB. The specification takes cg_10m_typical at tt_1v80_27C only, so its mark here shows where the design stands at the crossing.

## Model

| Corner | `trim_code` | `gm_on_ms` | `overlap_pct` | `nf_1m_db` | `nf_ssb_db` | `iip3_dbm` | `cg_error_db` | Specification's rows |
|---|---|---|---|---|---|---|---|---|
| ff_1v62_85C | 5 | 17.12 | 24.22 | not printed | 14.35 | 14.38 | 0.423 | iip3 met, nf_ssb met, nf_ssb_stretch missed (stretch), model_agreement met |
| ss_1v98_n40C | 3 | 23.45 | 9.38 | not printed | 10.8 | 13.52 | 0.414 | iip3 met, nf_ssb met, nf_ssb_stretch met (stretch), model_agreement met |
| ff_1v80_27C_rc_high | 3 | 19.19 | 11.72 | not printed | 12.39 | 14.06 | 0.488 | iip3 met, nf_ssb met, nf_ssb_stretch missed (stretch), model_agreement met |
| ss_1v80_27C_rc_low | 5 | 19.79 | 16.41 | not printed | 12.98 | 14.47 | 0.346 | iip3 met, nf_ssb met, nf_ssb_stretch missed (stretch), model_agreement met |

The rows' limits are: iip3 at least 5 dBm, nf_ssb at most 15 dB, nf_ssb_stretch at most 12 dB, model_agreement at most 1 dB.

## Device voltages

| Corner | `trim_code` | `tone_v` | `swing_max_v` | `other_max_v` | `junction_forward_v` | Specification's rows |
|---|---|---|---|---|---|---|
| ff_1v62_85C | 5 | 0.1 | 1.484 | 1.665 | 0.0445 | none |
| ss_1v98_n40C | 3 | 0.1 | 1.812 | 2.031 | 0.0511 | none |
| ff_1v80_27C_rc_high | 3 | 0.1 | 1.647 | 1.846 | 0.0463 | none |
| ss_1v80_27C_rc_low | 5 | 0.1 | 1.649 | 1.849 | 0.0487 | none |

The bench runs the conversion bench's 10 MHz tone, differential from 25 ohm a leg, at the trim code of its own search at each corner, and probes every MOS of the netlists. `swing_max_v` is the largest drain-source, gate-drain or gate-source voltage of any MOS whose drain or source carries the output swing, `other_max_v` the same for every other MOS, and `junction_forward_v` the most forward bias of any drain or source junction.

The project's own rows hold these figures to 1.98 V (stress_swing) and 2.08 V (stress_other) at ff_1v98_n40C only. signoff does not judge them here, so the figures show where the crossings stand against them. For comparison, the kit's rating for its 1.8 V devices is 1.95 V, taken from the SkyWater SKY130 PDK documentation, Device Details, in the pages of the 1.8V NMOS FET, the 1.8V low-VT NMOS FET and the 1.8V PMOS FET, under Operating Voltages where SPICE models are valid.

| Corner | Worst swing-carrying MOS | Worst other MOS | Most forward junction |
|---|---|---|---|
| ff_1v62_85C | 1.484 V gate-source on xdut.xc.x10 nfet_01v8 6.5/0.15 d=xc.net_n66_025_46_325 g=trim2 s=xc.net_n65_565_46_325 | 1.664 V gate-drain on xdut.xc.x259 nfet_01v8 0.42/0.15 d=xc.xla_en_b g=en s=0 | 0.044 V forward on xdut.xc.x259 nfet_01v8 0.42/0.15 d=xc.xla_en_b g=en s=0 |
| ss_1v98_n40C | 1.812 V gate-drain on xdut.xc.x136 nfet_01v8 6.5/0.15 d=xc.xt_a0a g=trim0 s=xc.xt_b0a | 2.031 V gate-drain on xdut.xc.x259 nfet_01v8 0.42/0.15 d=xc.xla_en_b g=en s=0 | 0.051 V forward on xdut.xc.x259 nfet_01v8 0.42/0.15 d=xc.xla_en_b g=en s=0 |
| ff_1v80_27C_rc_high | 1.647 V gate-drain on xdut.xc.x136 nfet_01v8 6.5/0.15 d=xc.xt_a0a g=trim0 s=xc.xt_b0a | 1.846 V gate-drain on xdut.xc.x259 nfet_01v8 0.42/0.15 d=xc.xla_en_b g=en s=0 | 0.046 V forward on xdut.xc.x259 nfet_01v8 0.42/0.15 d=xc.xla_en_b g=en s=0 |
| ss_1v80_27C_rc_low | 1.649 V gate-source on xdut.xc.x10 nfet_01v8 6.5/0.15 d=xc.net_n66_025_46_325 g=trim2 s=xc.net_n65_565_46_325 | 1.849 V gate-drain on xdut.xc.x259 nfet_01v8 0.42/0.15 d=xc.xla_en_b g=en s=0 | 0.049 V forward on xdut.xc.x259 nfet_01v8 0.42/0.15 d=xc.xla_en_b g=en s=0 |

Each bench log lists the worst device of every model and size under `build/crossing/CORNER/stress/spec/stress/CORNER/command.log`.

## What did not run or was not measured

- model at ff_1v62_85C: nf_1m_db not in signoff's summary, which was cut
- model at ss_1v98_n40C: nf_1m_db not in signoff's summary, which was cut
- model at ff_1v80_27C_rc_high: nf_1m_db not in signoff's summary, which was cut
- model at ss_1v80_27C_rc_low: nf_1m_db not in signoff's summary, which was cut

## Run

The runs took 51.9 CPU minutes in 25.9 minutes, two signoff processes at a time with one simulation each. Their logs are under `build/crossing`.
