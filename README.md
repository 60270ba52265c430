# RAVLO: sink/source termination-rail regulator for SKY130

RAVLO is an analog hard macro that holds a 0.9 V termination rail within 4% from a
1.62 to 1.98 V supply while on-chip line terminations source or sink up to 10 mA. It
is an output-capacitorless class-AB LDO: a pfet_01v8 sources, an nfet_01v8 sinks, and
a floating class-AB control with Vds-matched replica stacks sets their quiescent current
whatever the supply. It draws under 20 uA unloaded at the typical corner and sleeps
between traffic bursts behind a SystemVerilog wake-up sequencer, which also latches the
production trim of the output level and the power-good trips and holds a test state for
finding them. The macro is drawn in Magic. Four leaves are each drawn by their own script under layout/
and signed on their own (DRC, LVS, LEF and their rows): the core (amplifier, class-AB
control and compensation), the pass stage with its trimmed divider, the bias block and the
power-good block. The assembled macro, ldo_top (layout/ldo_top.tcl), places and wires them
and writes the GDS and the LEF that a chip team places, 458.90 x 291.60 um.
Every macro bench simulates the whole extraction of ldo_top, the wiring between the leaves
included, except the few that break the loop inside the macro or force its divider, which
take the leaves' own extractions.

## 1. Block diagram

```
 IBIAS 500 nA ─► ldo_bias ── NB, PB, BIAS_OK ─────────────────────────────────┐
                                                                               │
 VREF 0.6 V ──► ldo_core (drawn): ldo_ea  soft start, recycling folded cascode │
                                          (FB on INP), output mirror 1:4       │
                                  ldo_classab  floating pair, Vds-matched      │
                                          replica stacks, drains opened while  │
                                          the gates are clamped                │
                                  ldo_comp  Rz+Cc to GP and to GN              │
                                      │ GP            │ GN                     │
                                      ▼               ▼                        │
                ldo_pass: MP 480/0.18   MN 120/0.15   10 pF MIM ──► VOUT       │
                          divider of 390 res_high_po units, 88 NMOS selectors: │
                          UV, FB, OV taps by 32 select lines; feed-forward     │
                          from VOUT: 1 pF onto FB, 0.9 pF onto UV and OV       │
                          gate clamps, RELEASE and FB's PMOS preset while      │
                          EN_PASS or BIAS_OK is low ◄─────────────────────────┘
                              │ UV, OV
                              ▼
                ldo_pg: window comparator with hysteresis, PG held low
                        about 3 us after RELEASE ──► PG
 clk, rst_n, en, test, trim pins ──► ldo_seq (rtl/ldo_seq.sv) ──► EN_BIAS, EN_AMP,
                    EN_PASS, ready, fault; trim latch and decoder ──► 32 select lines
                    through the stock OpenROAD flow on sky130hd (flow/)

 ldo_top (layout/ldo_top.tcl): the four drawn leaves placed and wired, GDS and LEF

 model/ldo_model.sv: ldo_seq with a real-number VOUT (pass devices, gates, Miller
 branches, ladder, power-good), parameters fitted by model/fit.py at each corner
```

## 2. Results

Every row, with its limit and its figure at each corner. The macro benches simulate the
whole extraction of ldo_top (drawn in Magic by layout/*.tcl, with the capacitance of every
leaf's wiring and of the wires between the leaves, coupling included): "extracted macro" in
the netlist column. The loop gain, the inner loops and the power-good window break the loop
inside the macro or force its divider, so they instantiate the leaves' own extractions with
an estimate of the wiring between them: "extracted bias, core, pass, pg". The model's rows set
the real-number model, fitted at each corner, against those transistors; the logic rows come
from the sequencer's benches in Icarus and its OpenROAD flow. "Pending" rows stand in
signoff/pending with their reason; stretch rows gate nothing.
The table below was written by doc/results_table.py from the values of the sign-off run of commit 4a6dbe0 on 2026-12-26 (`.ci/run` on a clean clone, which runs `make test`: 85.6 minutes on 8 cores of a shared machine; the last line of every configuration SIGNOFF PASS, except signoff/ldo.toml's SIGNOFF OPEN on its pending row pg_rise_outside_startup). Each cell is the worst figure at that corner over loads and mismatch samples, with their count in parentheses. The rows from phase_margin_mismatch down are the project's own; the others are the specification's. The supply-current rows count VIN alone; the sequencer's VDD current is not included and was not measured, and it flows whenever the clock runs, power-down included.

| row | limit | tt | ss_cold | ff_hot | ff_hot_low | netlist | status |
|---|---|---|---|---|---|---|---|
| vout_accuracy | ≤ 36 mV | 29.32 (30) | 30.32 (30) | 30.62 (30) | 31.9 (30) | extracted macro | met |
| load_regulation | ≤ 20 mV | 8.48 | 11.42 | 11.47 | 11.65 | extracted macro | met |
| step_source_deviation | ≤ 200 mV | 154.3 | 127.3 | 177.6 | 175.8 | extracted macro | met |
| step_sink_deviation | ≤ 200 mV | 147.8 | 128.6 | 176.6 | 178.3 | extracted macro | met |
| step_source_settling | ≤ 10 us | 1.033 | 1.171 | 1.025 | 1.121 | extracted macro | met |
| step_sink_settling | ≤ 10 us | 1.093 | 1.163 | 1.109 | 1.199 | extracted macro | met |
| phase_margin | ≥ 45 deg | 67.93 (5) | 66.75 (5) | 68.45 (5) | 72.19 (5) | extracted bias, core, pass, pg | met |
| iq_typical | ≤ 20 uA | 19.25 | – | – | – | extracted macro | met |
| iq_corners | ≤ 60 uA | 23.21 (30) | 18.84 (30) | 24.25 (30) | 23.71 (30) | extracted macro | met |
| pd_current | ≤ 200 nA | 3.178 | – | – | – | extracted macro | met |
| wakeup_settle | ≤ 20 us | 9.865 (2) | 11.56 (2) | 8.125 (2) | 10.72 (2) | extracted macro | met |
| wakeup_pg | ≤ 20 us | 9.177 (2) | 9.619 (2) | 9.066 (2) | 9.905 (2) | extracted macro | met |
| function_typical | ≤ 36 mV | 4.98 | – | – | – | extracted macro | met |
| function_corners | ≤ 36 mV | 4.98 | 6.022 | 6.542 | 7.208 | extracted macro | met |
| model_agreement | ≤ 25 mV | 1.316 | 4.587 | 8.013 | 7.532 | model; extracted bias, core, pass, pg | met |
| seq_bench | ≤ 0 | 0 | – | – | – | logic | met |
| seq_reset | ≤ 0 | 0 | – | – | – | logic | met |
| seq_route | ≤ 0 | 0 | – | – | – | logic | met |
| seq_setup_slack | ≥ 0 ns | 77.02 | – | – | – | logic | met |
| seq_hold_slack | ≥ 0 ns | 0.1 | – | – | – | logic | met |
| psr_100k | ≥ 30 dB | 30.15 | 29.52 | 29.47 | 26.63 | extracted macro | stretch, missed |
| iq_typical_10ua | ≤ 10 uA | 19.25 | – | – | – | extracted macro | stretch, missed |
| phase_margin_mismatch | ≥ 45 deg | 58.32 (30) | 53.4 (30) | 61.23 (30) | 65.13 (30) | extracted bias, core, pass, pg | met |
| ready_step_deviation | ≤ 200 mV | 116.2 | 114.5 | 122.4 | 143.6 | extracted macro | met |
| ready_step_settling | ≤ 10 us | 1.284 | 1.7 | 1.214 | 1.624 | extracted macro | met |
| pg_rise_outside_window | ≤ 0 | 0 (2) | 0 (2) | 0 (2) | 0 (2) | extracted macro | met |
| pg_rise_outside_rail_first | ≤ 0 | 0 | 0 | 0 | 0 | extracted macro | met |
| pg_rise_outside_startup | ≤ 0 | 0 | 1 | 0 | 0 | extracted macro | pending |
| pg_undervoltage_trip | ≥ 92 % | 92.73 (30) | 92.75 (30) | 92.76 (30) | 92.76 (30) | extracted bias, core, pass, pg | met |
| pg_overvoltage_trip | ≤ 108 % | 107.7 (30) | 107.7 (30) | 107.7 (30) | 107.7 (30) | extracted bias, core, pass, pg | met |
| pg_undervoltage_trip_3sigma | ≥ 92 % | 92.49 (3sigma, 30) | 92.51 (3sigma, 30) | 92.52 (3sigma, 30) | 92.53 (3sigma, 30) | extracted bias, core, pass, pg | met |
| pg_overvoltage_trip_3sigma | ≤ 108 % | 107.8 (3sigma, 30) | 107.8 (3sigma, 30) | 107.8 (3sigma, 30) | 107.8 (3sigma, 30) | extracted bias, core, pass, pg | met |
| pg_good_in_band_low | ≤ 96 % | 94.75 (30) | 94.62 (30) | 94.82 (30) | 94.84 (30) | extracted bias, core, pass, pg | met |
| pg_good_in_band_high | ≥ 104 % | 104.9 (30) | 105.1 (30) | 104.8 (30) | 104.8 (30) | extracted bias, core, pass, pg | met |
| pg_low_outside | ≥ 1 | 1 (30) | 1 (30) | 1 (30) | 1 (30) | extracted bias, core, pass, pg | met |
| pg_hysteresis_undervoltage | ≥ 0.5 % | 0.9443 (30) | 0.8178 (30) | 1.067 (30) | 1.06 (30) | extracted bias, core, pass, pg | met |
| pg_hysteresis_overvoltage | ≥ 0.5 % | 1.128 (30) | 0.9509 (30) | 1.212 (30) | 1.223 (30) | extracted bias, core, pass, pg | met |
| pg_clean_edges | ≥ 1 | 1 (30) | 1 (30) | 1 (30) | 1 (30) | extracted bias, core, pass, pg | met |
| sequencer_rtl_cases | ≤ 0 | 0 | – | – | – | logic | met |
| step_source_deviation_margin | ≤ 180 mV | 154.3 | 127.3 | 177.6 | 175.8 | extracted macro | met |
| step_sink_deviation_margin | ≤ 180 mV | 147.8 | 128.6 | 176.6 | 178.3 | extracted macro | met |
| step_source_deviation_mismatch | ≤ 200 mV | 164.4 (10) | 136.9 (10) | 186.7 (10) | 184 (10) | extracted macro | met |
| step_sink_deviation_mismatch | ≤ 200 mV | 157.4 (10) | 136.2 (10) | 187.3 (10) | 188.6 (10) | extracted macro | met |
| nb_loop_overshoot | ≤ 23 % | 10.15 | 8.176 | 12 | 9.042 | extracted bias, core, pass, pg | met |
| pb_loop_overshoot | ≤ 23 % | 13.67 | 9.079 | 19.76 | 11.54 | extracted bias, core, pass, pg | met |
| vbfp_loop_overshoot | ≤ 23 % | 1.94 | 0.6908 | 4.019 | 1.1 | extracted bias, core, pass, pg | met |
| vbfn_loop_overshoot | ≤ 23 % | 3.459 | 1.386 | 1.149 | 0.5072 | extracted bias, core, pass, pg | met |
| trimmed_vout_error | ≤ 12 mV | 5.234 (10) | 7.734 (10) | 7.364 (10) | 6.941 (10) | extracted macro | met |
| trimmed_uv_trip | ≥ 92.8 %, ≤ 93.8 % | 93.47 (10) | 93.53 (10) | 93.5 (10) | 93.51 (10) | extracted macro | met |
| trimmed_ov_trip | ≥ 106 %, ≤ 107 % | 106.8 (10) | 106.7 (10) | 106.8 (10) | 106.8 (10) | extracted macro | met |
| step_source_deviation_trim_ends | ≤ 200 mV | 154.6 (2) | 127.5 (2) | 178.7 (2) | 177 (2) | extracted macro | met |
| step_sink_deviation_trim_ends | ≤ 200 mV | 147.3 (2) | 128.2 (2) | 176.1 (2) | 178 (2) | extracted macro | met |
| step_source_settling_trim_ends | ≤ 10 us | 1.049 (2) | 1.237 (2) | 1.046 (2) | 1.167 (2) | extracted macro | met |
| step_sink_settling_trim_ends | ≤ 10 us | 1.099 (2) | 1.167 (2) | 1.093 (2) | 1.197 (2) | extracted macro | met |
| iq_vin_spread | ≤ 15 % | 2.54 | 9.935 | 2.252 | 2.248 | extracted macro | met |
| clamped_ivin | ≤ 10 uA | 7.354 | 7.187 | 8.615 | 7.348 | extracted macro | met |
| clamped_gp | ≤ 20 mV | -0.006664 | -0.01282 | 0.9439 | 0.5115 | extracted macro | met |
| clamped_gn | ≤ 20 mV | 0.008827 | 0.008137 | 0.5422 | 0.2982 | extracted macro | met |
| pd_termination_current | ≤ 5 uA | 1.082 (2) | 1.024 (2) | 1.186 (2) | 1.514 (2) | extracted macro | met |
| pd_gp | ≤ 20 mV | 0.002832 (2) | 6.563e-06 (2) | 0.9336 (2) | 0.5006 (2) | extracted macro | met |
| pd_gn | ≤ 20 mV | 0.001485 (2) | -1.269e-05 (2) | 0.5487 (2) | 0.2979 (2) | extracted macro | met |
| model_step_deviation | ≤ 200 mV | 152.7 | 125.2 | 176.6 | 177.5 | model; extracted bias, core, pass, pg | met |
| model_parameters_committed | ≤ 0 | 0 | – | – | – | model; extracted bias, core, pass, pg | met |

Every row is met, the specification's and the project's own, the trimmed rows among them, except pg_rise_outside_startup at ss_cold, which stands in signoff/pending with its reason (datasheet, section 9). signoff/pending also holds ci:run_time: the whole of CI takes longer than the 30 minutes it should (design notes, section 12.3). Of the stretch rows, which gate nothing: psr_100k missed (30.15, 29.52, 29.47, 26.63 at tt, ss_cold, ff_hot, ff_hot_low: met at tt alone; design notes, section 3); iq_typical_10ua missed (19.25, –, –, – at tt, ss_cold, ff_hot, ff_hot_low).

The assembled macro, ldo_top, measures 458.90 x 291.60 um (133815 um2, the area of signoff/ldo_top.toml in the CI run above). Its leaves measure (each configuration's area in the same run): ldo_core 193.69 x 203.94 um (39552 um2), ldo_pass 240.00 x 108.60 um (26064 um2, with the six-bit trimmed divider), ldo_bias 68.06 x 62.04 um (4223 um2) and ldo_pg 66.70 x 155.04 um (10358 um2, with the start-up blanking). The core grew from 158.6 x 155.3 um when its rows were ordered by function and the load step's nets given quiet tracks (design notes, section 8.1).

The table below sets the macro with the core alone extracted against the macro with every leaf extracted before the assembly was drawn, each cell "core alone / every leaf", worst over loads and samples with their count in parentheses. The first figures are from the CI run of commit d7eced9, whose tree commit a1409b0 changes in comments only; the second from the CI run of commit b37616e, in which every leaf was extracted and the wires between the leaves were still estimated loads. The results table above is the whole extraction of the assembled macro.

| row | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| vout_accuracy (mV) | 19.5 (30) / 17.89 (30) | 20.62 (30) / 19.69 (30) | 20.98 (30) / 19.41 (30) | 21.76 (30) / 19.26 (30) |
| load_regulation (mV) | 8.482 / 8.499 | 11.35 / 11.43 | 11.54 / 11.47 | 11.62 / 11.67 |
| step_source_deviation (mV) | 159.3 / 155.3 | 127.6 / 128 | 187.4 / 178.3 | 185.1 / 177.8 |
| step_sink_deviation (mV) | 152.7 / 147.7 | 131.9 / 128.8 | 184.5 / 176.8 | 185.4 / 178.6 |
| step_source_settling (us) | 1.001 / 1.017 | 1.109 / 1.151 | 0.8833 / 1.007 | 1.031 / 1.109 |
| step_sink_settling (us) | 1.111 / 1.105 | 1.175 / 1.191 | 1.103 / 1.111 | 1.211 / 1.221 |
| phase_margin (deg) | 67.39 (5) / 68.41 (5) | 67.56 (5) / 67.11 (5) | 66.78 (5) / 68.38 (5) | 70.81 (5) / 72.29 (5) |
| iq_typical (uA) | 19.58 / 19.25 | – / – | – / – | – / – |
| iq_corners (uA) | 24.73 (30) / 24.15 (30) | 22.77 (30) / 21.96 (30) | 24.75 (30) / 24.86 (30) | 24.29 (30) / 24.08 (30) |
| pd_current (nA) | 2.909 / 3.123 | – / – | – / – | – / – |
| wakeup_settle (us) | 8.566 (2) / 9.085 (2) | 9.015 (2) / 10.85 (2) | 8.715 (2) / 8.925 (2) | 9.388 (2) / 9.725 (2) |
| wakeup_pg (us) | 8.598 (2) / 8.723 (2) | 8.956 (2) / 9.555 (2) | 8.43 (2) / 8.619 (2) | 9.414 (2) / 9.739 (2) |
| function_typical (mV) | 5.032 / 5.035 | – / – | – / – | – / – |
| function_corners (mV) | 5.032 / 5.035 | 6.048 / 6.048 | 6.644 / 6.646 | 7.283 / 7.297 |
| model_agreement (mV) | 8.669 / 1.086 | 5.618 / 4.193 | 11.93 / 7.055 | 11.31 / 7.473 |
| seq_bench | 0 / 0 | – / – | – / – | – / – |
| seq_reset | 0 / 0 | – / – | – / – | – / – |
| seq_route | 0 / 0 | – / – | – / – | – / – |
| seq_setup_slack (ns) | 77.7 / 77.7 | – / – | – / – | – / – |
| seq_hold_slack (ns) | 0.1089 / 0.1089 | – / – | – / – | – / – |
| psr_100k (dB) | 34.36 / 30.42 | 34.92 / 31.14 | 32.68 / 29.26 | 30.12 / 26.82 |
| iq_typical_10ua (uA) | 19.58 / 19.25 | – / – | – / – | – / – |
| phase_margin_mismatch (deg) | 56.16 (30) / 60.13 (30) | 51.51 (30) / 55.44 (30) | 58.15 (30) / 62.34 (30) | 62.41 (30) / 66.36 (30) |
| ready_step_deviation (mV) | 101.8 / 103.2 | 98.69 / 109.2 | 109.6 / 110.8 | 135.8 / 135.6 |
| ready_step_settling (us) | 1.107 / 1.164 | 1.284 / 1.407 | 1.103 / 1.153 | 1.264 / 1.384 |
| pg_undervoltage_trip (%) | 92.64 (30) / 92.61 (30) | 92.65 (30) / 92.62 (30) | 92.66 (30) / 92.64 (30) | 92.66 (30) / 92.63 (30) |
| pg_overvoltage_trip (%) | 107.1 (30) / 107.6 (30) | 107.1 (30) / 107.6 (30) | 107.1 (30) / 107.6 (30) | 107.1 (30) / 107.6 (30) |
| pg_undervoltage_trip_3sigma (%) | 92.42 (3sigma, 30) / 92.42 (3sigma, 30) | 92.43 (3sigma, 30) / 92.42 (3sigma, 30) | 92.45 (3sigma, 30) / 92.44 (3sigma, 30) | 92.45 (3sigma, 30) / 92.43 (3sigma, 30) |
| pg_overvoltage_trip_3sigma (%) | 107.5 (3sigma, 30) / 107.7 (3sigma, 30) | 107.5 (3sigma, 30) / 107.7 (3sigma, 30) | 107.5 (3sigma, 30) / 107.7 (3sigma, 30) | 107.5 (3sigma, 30) / 107.7 (3sigma, 30) |
| pg_good_in_band_low (%) | 94.65 (30) / 94.67 (30) | 94.53 (30) / 94.54 (30) | 94.74 (30) / 94.74 (30) | 94.75 (30) / 94.75 (30) |
| pg_good_in_band_high (%) | 105 (30) / 104.6 (30) | 105.1 (30) / 104.7 (30) | 104.9 (30) / 104.5 (30) | 104.9 (30) / 104.5 (30) |
| pg_low_outside | 1 (30) / 1 (30) | 1 (30) / 1 (30) | 1 (30) / 1 (30) | 1 (30) / 1 (30) |
| pg_hysteresis_undervoltage (%) | 0.8971 (30) / 1.03 (30) | 0.7587 (30) / 0.8725 (30) | 0.9778 (30) / 1.077 (30) | 0.9812 (30) / 1.107 (30) |
| pg_hysteresis_overvoltage (%) | 1.031 (30) / 1.106 (30) | 0.8821 (30) / 0.9473 (30) | 1.129 (30) / 1.207 (30) | 1.128 (30) / 1.201 (30) |
| pg_clean_edges | 1 (30) / 1 (30) | 1 (30) / 1 (30) | 1 (30) / 1 (30) | 1 (30) / 1 (30) |
| sequencer_rtl_cases | 0 / 0 | – / – | – / – | – / – |
| step_source_deviation_mismatch (mV) | 181.5 (10) / 167.7 (10) | 149.4 (10) / 140.2 (10) | 207.2 (10) / 190 (10) | 203.7 (10) / 188.2 (10) |
| step_sink_deviation_mismatch (mV) | 164.5 (10) / 156 (10) | 142.2 (10) / 135.1 (10) | 197.4 (10) / 186 (10) | 197.9 (10) / 187.6 (10) |
| nb_loop_overshoot (%) | 10.9 / 10.12 | 8.526 / 8.151 | 13.11 / 11.97 | 9.593 / 9.01 |
| pb_loop_overshoot (%) | 10.09 / 14.37 | 7.19 / 9.548 | 13.4 / 20.86 | 8.695 / 12.37 |
| vbfp_loop_overshoot (%) | 1.45 / 1.912 | 0.4872 / 0.646 | 3.016 / 4.034 | 0.2063 / 0.5638 |
| vbfn_loop_overshoot (%) | 1.789 / 5.674 | 1.07 / 2.656 | 0.9156 / 1.473 | 0.7587 / 0.7018 |
| iq_vin_spread (%) | 1.555 / 2.54 | 8.197 / 9.935 | 1.439 / 2.242 | 1.436 / 2.238 |
| clamped_ivin (uA) | 7.528 / 7.369 | 7.352 / 7.201 | 8.754 / 8.621 | 7.493 / 7.357 |
| clamped_gp (mV) | -0.00455 / -0.006718 | -0.01011 / -0.01292 | 0.9449 / 0.9436 | 0.5133 / 0.5112 |
| clamped_gn (mV) | 0.008973 / 0.008874 | 0.008399 / 0.008211 | 0.5423 / 0.5422 | 0.2984 / 0.2982 |
| pd_termination_current (uA) | 1.081 (2) / 1.082 (2) | 1.024 (2) / 1.024 (2) | 1.171 (2) / 1.172 (2) | 1.497 (2) / 1.514 (2) |
| pd_gp (mV) | 0.002841 (2) / 0.002832 (2) | 1.377e-05 (2) / 6.553e-06 (2) | 0.9337 (2) / 0.9336 (2) | 0.5007 (2) / 0.5006 (2) |
| pd_gn (mV) | 0.001479 (2) / 0.001485 (2) | -1.774e-05 (2) / -1.334e-05 (2) | 0.5487 (2) / 0.5487 (2) | 0.2979 (2) / 0.2979 (2) |
| model_step_deviation (mV) | 151.7 / 154.9 | 127.3 / 127.2 | 184.6 / 178.5 | 185.2 / 179.1 |
| model_parameters_committed | 0 / 0 | – / – | – / – | – / – |

## 3. Prerequisites

- **Tools on the machine:** ngspice (with d_cosim), Icarus Verilog (iverilog, vvp), Magic,
  netgen, KLayout, Yosys (read_slang built in), OpenROAD and `signoff`. `.ci/run` stops with a
  message if one is missing. It installs make, python3, rsync, patch, coreutils, GNU time and
  PyYAML from Debian where they are missing.
- **PDK_ROOT:** the folder that holds sky130A (default /opt/pdk).
- **FLOW_HOME:** the flow folder of OpenROAD-flow-scripts, for the sequencer's flow (default
  /opt/orfs/flow).
- **PYTHON_EXE:** a Python with the klayout module, only for the layout pictures
  (`$PYTHON_EXE doc/plots/layout_png.py CELL`).
- **Run times, on 8 cores of a shared machine:** `make` (sequencer build, ladder check, the
  four leaves and the macro drawn) takes about a minute; `make sim` a few minutes; `make test`,
  the whole sign-off, 37 to 58 minutes, against the 30 minutes it should take (the pending row ci:run_time; design notes, section 12.3, CI run time).
- **What `make sim` prints:** the function bench at tt on the whole macro, its figures (the time to ready, en_pass after power-down, and VOUT's worst error over the run's checkpoints) and a line for each row it
  feeds. signoff words each of those rows "met on the schematic", also where a leaf's layout
  key made the bench simulate its extraction. Its last line, "Not a sign-off. Schematic of
  sky130_fd_sc_hd__buf_1; runs in ...", lists the cells that were not extracted: only the
  bench's standard-cell buffer on PG, so the macro ran from the whole extraction of ldo_top.

## 4. Commands

The make targets are listed below.

| command | what it does |
|---|---|
| `make` | builds the sequencer for ngspice's d_cosim, checks the generated ladder, and draws the four leaves and the macro (`make layout`) |
| `make layout` | runs each script layout/CELL.tcl in Magic in build/layout/CELL/ (the four leaves, then ldo_top), which saves every cell it makes and writes CELL.gds and CELL.lef there, and prints each cell's size; ldo_top also prints its pins by edge |
| `make sim` | the whole macro doing its job at the typical corner (function bench), printing its figures |
| `make test` | the unit tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make plots` | redraws the datasheet's curves in doc/plots from fresh bench runs, with matplotlib in a venv under build/ |
| `make crossings` | the benches at the crossings of the specified ranges, outside CI; logs in build/review |
| `make step-mismatch` | both load steps with 30 mismatch samples at ff_hot_low, outside CI |
| `make review-runs` | the recorded runs of the design review (supply spread, missing IBIAS or VREF, VIN ramp, gate drivers) |
| `make pg-mismatch` | the power-good window bench with 200 mismatch samples at tt, outside CI; log in build/review |
| `make trim-range` | the untrimmed output level with 200 mismatch samples at tt on the whole extraction, and the check that the TRIM_VOUT codes reach its mean plus and minus 4.5 sigma (benches/trim/range.py), outside CI; log in build/review |
| `make ladder-check` | compares ip/ldo_ladder.spice and benches/trim_lines.inc with the output of their generators |
| `make lef-check` | the macro's LEF pins against ldo_top's ports and the pin classes, with its known cases |
| `make model-params` | refits the model at tt (the model bench through `signoff sim`) and rewrites model/ldo_model_params.svh |
| `make model-test` | compiles the model with the committed parameters and runs the known-answer tests of its fit and comparison |
| `make flow` | takes the sequencer through the stock OpenROAD flow (build/flow) and prints route violations and setup and hold slack |
| `make seq-bench`, `make seq-reset` | the sequencer's bench around the model and its reset bench in Icarus (build/seq) |

`make test` is the test command; `.ci/run` installs what is missing and calls it.

## 5. Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`).
It runs the benches at every corner and with mismatch and judges each figure against the
limits. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending. There are seven configurations:

| configuration | kind | what it judges |
|---|---|---|
| signoff/ldo.toml | models | every row of the specification (the locked signoff/ldo.limits.toml) and the project's own rows: the transistor rows on the whole macro with every drawn leaf's extraction, the model against the transistors at each corner, the sequencer's benches and its flow, the production trim's search and its rows; two planted faults that its benches must catch on the whole extraction (the core's FB and VREF pins swapped in the assembly's wiring; MN drawn and netlisted with a quarter of its fingers) and the logic fault |
| signoff/ldo_core.toml | analog | the drawn core alone: DRC, LVS, LEF, extraction, its area, its phase margin on the pass stage (row core_phase_margin), and a layout fault (a pair drain on the wrong mirror) |
| signoff/ldo_pass.toml | analog | the drawn pass stage with its trimmed divider: DRC, LVS, LEF, the capacitance at GP (row pass_gp_capacitance, at most 2.5 pF), every trim code's step between 0.5 and 1.5 nominal steps (rows vout_code_step_min and _max, pg_code_step_min and _max, 10 samples at four corners), and five layout faults (an enable gate fed from the wrong pin; a divider unit left hanging on FB and on UV; the FB taps and the OV select ports in reverse order) |
| signoff/ldo_bias.toml | analog | the drawn bias block: DRC, LVS, LEF, and its wake-up (row bias_settle_us, at most 2 us) |
| signoff/ldo_pg.toml | analog | the drawn power-good block: DRC, LVS, LEF, and its delay (row pg_delay_us, at most 1 us, from the UV or OV pin crossing its trip by 30 mV) |
| signoff/ldo_top.toml | analog | the assembled macro: DRC, LVS, LEF, extraction, its area, the specification's four load-step rows on its whole extraction at the four corners, and two layout faults (the power-good taps swapped onto each other's comparator inputs; the select pins from a stale list, SVF4 to SVF7 without pins) |
| signoff/ldo_crossings.toml | models | a few rows at crossings of the specified ranges outside the four corners |

## 6. Files

The folders hold the following.

| folder | contents |
|---|---|
| ip/ | the analog blocks, one hand-written ngspice subcircuit each; ip/ldo_ladder.spice is generated by ip/ldo_ladder.py |
| layout/ | one Magic script per drawn cell: the leaves ldo_core.tcl, ldo_pass.tcl, ldo_bias.tcl, ldo_pg.tcl, and the assembled macro ldo_top.tcl |
| rtl/ | the wake-up sequencer and its make fragment |
| model/ | the real-number model, its fit (model/fit.py) and the generated typical parameters (model/ldo_model_params.svh) |
| flow/ | the sequencer's OpenROAD configuration, constraints and the script that runs the flow and reads its reports |
| benches/ | plain ngspice decks, one per bench; benches/measure holds the measures that the decks share; benches/model the model bench; benches/seq the sequencer's logic benches; benches/trim the trim search (run.sh with vout.sp and pg.sp), the untrimmed level's deck and the range check; benches/trim_lines.inc, generated by benches/trim_lines.py, drives the select lines where the sequencer is not in a run |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | known-answer cases of the measures, the sequencer's test, the planted faults |
| doc/ | datasheet, design notes, the design review table, plots and their generators |
