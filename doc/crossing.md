# Crossing corners

This page is generated. `make crossing` (`python -m sacupmixer.crossing`) wrote it from the run of 2026-12-25, and rewrites it on every run, so do not edit it by hand.

The four locked corners hold the specification's rows at the typical point and at three extremes of supply (1.62 to 1.98 V), temperature (-40 to 85 C) and process. The crossing runs put the shortest bench of each block at the crossings of those ranges that the locked corners leave out, and set the resistors and capacitors against the transistors, which moves the trim range and the bias current. CI does not run them. Every figure in the bench tables is from the extracted layout of core and the schematic of bias, coil, as signoff reported for each run.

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
| ff_1v62_85C | 18.33 | 2.82 | 42.61 | 41.4 | 2.298 | power met |
| ss_1v98_n40C | 26.62 | 3.181 | 34.05 | 31.53 | 0.7951 | power missed |
| ff_1v80_27C_rc_high | 22.86 | 2.771 | 32.63 | 30.59 | 0.9073 | power met |
| ss_1v80_27C_rc_low | 21.4 | 3.262 | 47.29 | 45.63 | 0.8064 | power met |

The rows' limits are: power at most 25 mW. The specification takes power at tt_1v80_27C only, so its mark here shows where the design stands at the crossing.

## Start-up

| Corner | `settle_fast_ns` | `settle_slow_ns` | `settle_ns` | Specification's rows |
|---|---|---|---|---|
| ff_1v62_85C | 307.8 | 2869 | 2869 | bias_startup met |
| ss_1v98_n40C | 346.4 | 2899 | 2899 | bias_startup met |
| ff_1v80_27C_rc_high | 376.3 | 2939 | 2939 | bias_startup met |
| ss_1v80_27C_rc_low | 296.9 | 2850 | 2850 | bias_startup met |

The rows' limits are: bias_startup at most 5000 ns.

## Conversion

| Corner | `trim_code` | `f_code0_ghz` | `f_code4_ghz` | `f_code7_ghz` | `cg_10m_db` | `cg_40m_db` | `flatness_db` | Specification's rows |
|---|---|---|---|---|---|---|---|---|
| ff_1v62_85C | 5 | 3.274 | 2.585 | 2.284 | 8.504 | 8.508 | 0.003 | cg_10m_typical met, cg_10m_corners met, cg_flatness met |
| ss_1v98_n40C | 3 | 3.108 | 2.363 | 2.06 | 11.87 | 12 | 0.128 | cg_10m_typical met, cg_10m_corners met, cg_flatness met |
| ff_1v80_27C_rc_high | 3 | 3.151 | 2.378 | 2.068 | 10.4 | 10.57 | 0.176 | cg_10m_typical met, cg_10m_corners met, cg_flatness met |
| ss_1v80_27C_rc_low | 5 | 3.228 | 2.566 | 2.272 | 9.417 | 9.382 | 0.035 | cg_10m_typical met, cg_10m_corners met, cg_flatness met |

The rows' limits are: cg_10m_typical at least 5 dB, cg_10m_corners at least 2 dB, cg_flatness at most 1 dB. The specification takes cg_10m_typical at tt_1v80_27C only, so its mark here shows where the design stands at the crossing.

## Model

| Corner | `trim_code` | `gm_on_ms` | `overlap_pct` | `nf_1m_db` | `nf_ssb_db` | `iip3_dbm` | `cg_error_db` | Specification's rows |
|---|---|---|---|---|---|---|---|---|
| ff_1v62_85C | 5 | 17.38 | 24.22 | 14.06 | 14.06 | not printed | not printed | iip3 not measured, nf_ssb met, nf_ssb_stretch missed (stretch), model_agreement not measured |
| ss_1v98_n40C | 3 | 23.81 | 10.16 | 10.45 | 10.45 | not printed | not printed | iip3 not measured, nf_ssb met, nf_ssb_stretch met (stretch), model_agreement not measured |
| ff_1v80_27C_rc_high | 3 | 19.38 | 12.5 | 12.08 | 12.08 | not printed | not printed | iip3 not measured, nf_ssb met, nf_ssb_stretch missed (stretch), model_agreement not measured |
| ss_1v80_27C_rc_low | 5 | 20.13 | 17.19 | 12.69 | 12.69 | not printed | not printed | iip3 not measured, nf_ssb met, nf_ssb_stretch missed (stretch), model_agreement not measured |

The rows' limits are: iip3 at least 5 dBm, nf_ssb at most 15 dB, nf_ssb_stretch at most 12 dB, model_agreement at most 1 dB.

## Device voltages at ff_1v98_n40C

The drains sit at vdd through the coil and swing above it, so the quad and the source switches are held to the kit's rating for its 1.8 V devices, 1.95 V. The rating is taken from the SkyWater SKY130 PDK documentation, Device Details, in the pages of the 1.8V NMOS FET, the 1.8V low-VT NMOS FET and the 1.8V PMOS FET, under Operating Voltages where SPICE models are valid. Those pages give it for V_DS and V_GS and give no drain-gate figure. The drain-gate voltage stresses the same gate oxide, so it is held to the same rating here. No voltage table was found in the kit under PDK_ROOT. Note that the corner's supply of 1.98 V is itself above the rating, so every device that holds the full supply exceeds it.

The record is the conversion bench's 10 MHz tone, differential from 25 ohm a leg, at trim code 5. The conversion bench chose that code at ff_1v62_85C, whose trim search (1.8 V, 27 C, the corner's process, res and cap) is the one for ff_1v98_n40C. Each value is the peak magnitude over one baseband cycle after 20 ns of settling. The drains are probed at out_p and out_n, and the source rails at cs_a and cs_b. Every other voltage in these tables is from the extracted layout of core and the schematic of bias, coil, as signoff reported for each run. The switch gate is the chain's drive node, whose name holds on the schematic only, so the rows marked schematic come from a second run with `signoff sim --schematic` at the same trim code. That run is from the schematic, as signoff reported for each run.

| Voltage | 0 V peak | 0.05 V peak | 0.1 V peak | 0.2 V peak | 0.3 V peak | 0.4 V peak |
|---|---|---|---|---|---|---|
| XM1 (pair A, out_p, g_p), drain-source | 2.017 V | 2.127 V | 2.304 V | 2.673 V | 3.023 V | 3.323 V |
| XM1 (pair A, out_p, g_p), drain-gate | 1.279 V | 1.329 V | 1.531 V | 1.951 V | 2.353 V | 2.704 V |
| XM1 (pair A, out_p, g_p), gate-source | 1.161 V | 1.185 V | 1.209 V | 1.258 V | 1.307 V | 1.352 V |
| XM2 (pair A, out_n, g_n), drain-source | 2.018 V | 2.129 V | 2.306 V | 2.673 V | 3.023 V | 3.322 V |
| XM2 (pair A, out_n, g_n), drain-gate | 1.277 V | 1.332 V | 1.533 V | 1.952 V | 2.353 V | 2.704 V |
| XM2 (pair A, out_n, g_n), gate-source | 1.162 V | 1.185 V | 1.209 V | 1.258 V | 1.308 V | 1.353 V |
| XM3 (pair B, out_n, g_p), drain-source | 2.016 V | 2.127 V | 2.305 V | 2.674 V | 3.024 V | 3.324 V |
| XM3 (pair B, out_n, g_p), drain-gate | 1.278 V | 1.330 V | 1.531 V | 1.952 V | 2.354 V | 2.705 V |
| XM3 (pair B, out_n, g_p), gate-source | 1.161 V | 1.184 V | 1.209 V | 1.257 V | 1.307 V | 1.352 V |
| XM4 (pair B, out_p, g_n), drain-source | 2.018 V | 2.128 V | 2.305 V | 2.672 V | 3.022 V | 3.320 V |
| XM4 (pair B, out_p, g_n), drain-gate | 1.278 V | 1.331 V | 1.532 V | 1.951 V | 2.352 V | 2.702 V |
| XM4 (pair B, out_p, g_n), gate-source | 1.161 V | 1.185 V | 1.209 V | 1.258 V | 1.308 V | 1.353 V |
| XMSN (chain A, NMOS), drain-source | 2.019 V | 2.019 V | 2.019 V | 2.022 V | 2.025 V | 2.025 V |
| XMSN (chain A, NMOS), drain-gate (schematic) | 2.004 V | 2.004 V | 2.004 V | 2.004 V | 2.004 V | 2.004 V |
| XMSN (chain A, NMOS), gate-source (schematic) | 2.042 V | 2.042 V | 2.042 V | 2.042 V | 2.042 V | 2.042 V |
| XMSP (chain A, PMOS), drain-source | 1.944 V | 1.944 V | 1.944 V | 1.944 V | 1.944 V | 1.944 V |
| XMSP (chain A, PMOS), drain-gate (schematic) | 2.004 V | 2.004 V | 2.004 V | 2.004 V | 2.004 V | 2.004 V |
| XMSP (chain A, PMOS), gate-source (schematic) | 2.009 V | 2.009 V | 2.009 V | 2.009 V | 2.010 V | 2.010 V |
| out_p to substrate (XM1, XM4) | 2.077 V | 2.165 V | 2.342 V | 2.716 V | 3.069 V | 3.369 V |
| out_n to substrate (XM2, XM3) | 2.077 V | 2.165 V | 2.343 V | 2.716 V | 3.070 V | 3.371 V |

| Voltage | Worst at 0.1 V peak | Reaches 1.95 V |
|---|---|---|
| Quad, drain-source | 2.306 V (XM2) | with the LO alone |
| Quad, drain-gate | 1.533 V (XM2) | 0.20 V peak |
| Quad, gate-source | 1.209 V (XM2) | not within 0.4 V peak |
| Source switch, drain-source | 2.019 V (XMSN) | with the LO alone |
| Source switch, drain-gate | 2.004 V (XMSN) | with the LO alone |
| Source switch, gate-source | 2.042 V (XMSN) | with the LO alone |
| Every device, every voltage | 2.306 V (XM2, drain-source) | with the LO alone |

## What did not run or was not measured

- model at ff_1v62_85C: row iip3 not measured, no line 'iip3_dbm = number' was printed
- model at ff_1v62_85C: row model_agreement not measured, no line 'cg_error_db = number' was printed
- model at ss_1v98_n40C: row iip3 not measured, no line 'iip3_dbm = number' was printed
- model at ss_1v98_n40C: row model_agreement not measured, no line 'cg_error_db = number' was printed
- model at ff_1v80_27C_rc_high: row iip3 not measured, no line 'iip3_dbm = number' was printed
- model at ff_1v80_27C_rc_high: row model_agreement not measured, no line 'cg_error_db = number' was printed
- model at ss_1v80_27C_rc_low: row iip3 not measured, no line 'iip3_dbm = number' was printed
- model at ss_1v80_27C_rc_low: row model_agreement not measured, no line 'cg_error_db = number' was printed

## Run

The runs took 97.4 CPU minutes in 48.8 minutes, two signoff processes at a time with one simulation each. Their logs are under `build/crossing`.
