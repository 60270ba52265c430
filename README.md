# RAVLO: sink/source termination-rail regulator for SKY130

RAVLO is an analog hard macro that holds a 0.9 V termination rail within 4% from a
1.62 to 1.98 V supply while on-chip line terminations source or sink up to 10 mA. It
is an output-capacitorless class-AB LDO: a pfet_01v8 sources, an nfet_01v8 sinks, and
a floating class-AB control with Vds-matched replica stacks sets their quiescent current
whatever the supply. It draws under 20 uA unloaded at the typical corner and sleeps
between traffic bursts behind a SystemVerilog wake-up sequencer.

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
                          ladder 147 x res_high_po: UV, FB, OV; 1 pF Cff       │
                          gate clamps and RELEASE while EN_PASS or BIAS_OK     │
                          is low ◄────────────────────────────────────────────┘
                              │ UV, OV
                              ▼
                ldo_pg: window comparator with hysteresis ──► PG
 clk, rst_n, en ──► ldo_seq (rtl/ldo_seq.sv) ──► EN_BIAS, EN_AMP, EN_PASS, ready, fault
                    through the stock OpenROAD flow on sky130hd (flow/)

 model/ldo_model.sv: ldo_seq with a real-number VOUT (pass devices, gates, Miller
 branches, ladder, power-good), parameters fitted by model/fit.py at each corner
```

## 2. Results

Every row, with its limit and its figure at each corner. Every macro bench simulates
ldo_core from its extraction (layout/ldo_core.tcl drawn in Magic, with wiring capacitance);
the other blocks are schematic, with wire-load estimates between them. The model's rows set
the real-number model, fitted at each corner, against those transistors; the logic rows come
from the sequencer's benches in Icarus and its OpenROAD flow. "Pending" rows stand in
signoff/pending with their reason; stretch rows gate nothing.
The table below was written by doc/results_table.py from the values of the sign-off run of commit d7eced9 on 2026-12-24 (`.ci/run` on a clean clone, which runs `make test`: 1238 s on 8 cores, last line of the macro's configuration SIGNOFF OPEN). Each cell is the worst figure at that corner over loads and mismatch samples, with their count in parentheses. The rows from phase_margin_mismatch down are the project's own; the others are the specification's.

| row | limit | tt | ss_cold | ff_hot | ff_hot_low | netlist | status |
|---|---|---|---|---|---|---|---|
| vout_accuracy | ≤ 36 mV | 19.5 (30) | 20.62 (30) | 20.98 (30) | 21.76 (30) | extracted core | met |
| load_regulation | ≤ 20 mV | 8.482 | 11.35 | 11.54 | 11.62 | extracted core | met |
| step_source_deviation | ≤ 200 mV | 159.3 | 127.6 | 187.4 | 185.1 | extracted core | met |
| step_sink_deviation | ≤ 200 mV | 152.7 | 131.9 | 184.5 | 185.4 | extracted core | met |
| step_source_settling | ≤ 10 us | 1.001 | 1.109 | 0.8833 | 1.031 | extracted core | met |
| step_sink_settling | ≤ 10 us | 1.111 | 1.175 | 1.103 | 1.211 | extracted core | met |
| phase_margin | ≥ 45 deg | 67.39 (5) | 67.56 (5) | 66.78 (5) | 70.81 (5) | extracted core | met |
| iq_typical | ≤ 20 uA | 19.58 | – | – | – | extracted core | met |
| iq_corners | ≤ 60 uA | 24.73 (30) | 22.77 (30) | 24.75 (30) | 24.29 (30) | extracted core | met |
| pd_current | ≤ 200 nA | 2.909 | – | – | – | extracted core | met |
| wakeup_settle | ≤ 20 us | 8.566 (2) | 9.015 (2) | 8.715 (2) | 9.388 (2) | extracted core | met |
| wakeup_pg | ≤ 20 us | 8.598 (2) | 8.956 (2) | 8.43 (2) | 9.414 (2) | extracted core | met |
| function_typical | ≤ 36 mV | 5.032 | – | – | – | extracted core | met |
| function_corners | ≤ 36 mV | 5.032 | 6.048 | 6.644 | 7.283 | extracted core | met |
| model_agreement | ≤ 25 mV | 8.669 | 5.618 | 11.93 | 11.31 | model, extracted core | met |
| seq_bench | ≤ 0 | 0 | – | – | – | logic | met |
| seq_reset | ≤ 0 | 0 | – | – | – | logic | met |
| seq_route | ≤ 0 | 0 | – | – | – | logic | met |
| seq_setup_slack | ≥ 0 ns | 77.7 | – | – | – | logic | met |
| seq_hold_slack | ≥ 0 ns | 0.1089 | – | – | – | logic | met |
| psr_100k | ≥ 30 dB | 34.36 | 34.92 | 32.68 | 30.12 | extracted core | stretch, met |
| iq_typical_10ua | ≤ 10 uA | 19.58 | – | – | – | extracted core | stretch, missed |
| phase_margin_mismatch | ≥ 45 deg | 56.16 (30) | 51.51 (30) | 58.15 (30) | 62.41 (30) | extracted core | met |
| ready_step_deviation | ≤ 200 mV | 101.8 | 98.69 | 109.6 | 135.8 | extracted core | met |
| ready_step_settling | ≤ 10 us | 1.107 | 1.284 | 1.103 | 1.264 | extracted core | met |
| pg_undervoltage_trip | ≥ 92 % | 92.64 (30) | 92.65 (30) | 92.66 (30) | 92.66 (30) | extracted core | met |
| pg_overvoltage_trip | ≤ 108 % | 107.1 (30) | 107.1 (30) | 107.1 (30) | 107.1 (30) | extracted core | met |
| pg_undervoltage_trip_3sigma | ≥ 92 % | 92.42 (3sigma, 30) | 92.43 (3sigma, 30) | 92.45 (3sigma, 30) | 92.45 (3sigma, 30) | extracted core | met |
| pg_overvoltage_trip_3sigma | ≤ 108 % | 107.5 (3sigma, 30) | 107.5 (3sigma, 30) | 107.5 (3sigma, 30) | 107.5 (3sigma, 30) | extracted core | met |
| pg_good_in_band_low | ≤ 96 % | 94.65 (30) | 94.53 (30) | 94.74 (30) | 94.75 (30) | extracted core | met |
| pg_good_in_band_high | ≥ 104 % | 105 (30) | 105.1 (30) | 104.9 (30) | 104.9 (30) | extracted core | met |
| pg_low_outside | ≥ 1 | 1 (30) | 1 (30) | 1 (30) | 1 (30) | extracted core | met |
| pg_hysteresis_undervoltage | ≥ 0.5 % | 0.8971 (30) | 0.7587 (30) | 0.9778 (30) | 0.9812 (30) | extracted core | met |
| pg_hysteresis_overvoltage | ≥ 0.5 % | 1.031 (30) | 0.8821 (30) | 1.129 (30) | 1.128 (30) | extracted core | met |
| pg_clean_edges | ≥ 1 | 1 (30) | 1 (30) | 1 (30) | 1 (30) | extracted core | met |
| sequencer_rtl_cases | ≤ 0 | 0 | – | – | – | logic | met |
| step_source_deviation_mismatch | ≤ 200 mV | 181.5 (10) | 149.4 (10) | 207.2 (10) | 203.7 (10) | extracted core | pending |
| step_sink_deviation_mismatch | ≤ 200 mV | 164.5 (10) | 142.2 (10) | 197.4 (10) | 197.9 (10) | extracted core | met |
| nb_loop_overshoot | ≤ 23 % | 10.9 | 8.526 | 13.11 | 9.593 | extracted core | met |
| pb_loop_overshoot | ≤ 23 % | 10.09 | 7.19 | 13.4 | 8.695 | extracted core | met |
| vbfp_loop_overshoot | ≤ 23 % | 1.45 | 0.4872 | 3.016 | 0.2063 | extracted core | met |
| vbfn_loop_overshoot | ≤ 23 % | 1.789 | 1.07 | 0.9156 | 0.7587 | extracted core | met |
| iq_vin_spread | ≤ 15 % | 1.555 | 8.197 | 1.439 | 1.436 | extracted core | met |
| clamped_ivin | ≤ 10 uA | 7.528 | 7.352 | 8.754 | 7.493 | extracted core | met |
| clamped_gp | ≤ 20 mV | -0.00455 | -0.01011 | 0.9449 | 0.5133 | extracted core | met |
| clamped_gn | ≤ 20 mV | 0.008973 | 0.008399 | 0.5423 | 0.2984 | extracted core | met |
| pd_termination_current | ≤ 5 uA | 1.081 (2) | 1.024 (2) | 1.171 (2) | 1.497 (2) | extracted core | met |
| pd_gp | ≤ 20 mV | 0.002841 (2) | 1.377e-05 (2) | 0.9337 (2) | 0.5007 (2) | extracted core | met |
| pd_gn | ≤ 20 mV | 0.001479 (2) | -1.774e-05 (2) | 0.5487 (2) | 0.2979 (2) | extracted core | met |
| model_step_deviation | ≤ 200 mV | 151.7 | 127.3 | 184.6 | 185.2 | model, extracted core | met |
| model_parameters_committed | ≤ 0 | 0 | – | – | – | model, extracted core | met |

One row is not met: step_source_deviation_mismatch, the project's own row on the source
step with 10 mismatch samples, reaches 207.2 mV at ff_hot (2 of 20 samples at ff_hot and
ff_hot_low above 200 mV). It stands in signoff/pending with its best figure after three
recorded attempts (design notes, section 8); the nominal steps are at most 187.4 mV. The
stretch row iq_typical_10ua is missed (19.58 uA); the stretch row psr_100k is met.

The drawn core measures 158.8 x 157.0 um, ldo_core.area_um2 = 24627 (signoff/ldo_core.toml,
in the CI run above): about 23% over the plan's 0.02 mm2, mostly for the soft start's 2 pF and
183 kOhm.

The table below sets the schematic core against its extraction on the tree of commit 368da67
(before the power-good comparator was enlarged), each cell "schematic /
extracted", worst over loads and samples. The extracted figures are from the CI run of that
commit (`.ci/run` on a clean clone, 1356 s on 8 cores); the schematic figures from `signoff run
signoff/ldo.toml --only spec` on the tree of commit 368da67 with ldo_core's layout key
removed; that copy had no sequencer image built, so the rows of the sequencer-driven benches
(wakeup, function, ready step, power-down) gave no figure there and are not compared. The
DC rows (load regulation, iq_typical, iq_vin_spread, clamped_ivin) agree within
0.3%, since the extraction adds only capacitance.

| row | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| vout_accuracy (mV) | 16.91 / 19.5 | 17.9 / 20.62 | 18.65 / 20.98 | 19.59 / 21.76 |
| load_regulation (mV) | 8.467 / 8.46 | 11.36 / 11.35 | 11.52 / 11.52 | 11.64 / 11.62 |
| step_source_deviation (mV) | 142.1 / 159.2 | 113.2 / 127.6 | 167.6 / 187.5 | 165.2 / 185.1 |
| step_sink_deviation (mV) | 139.8 / 152.5 | 121 / 131.8 | 169 / 184.3 | 171.3 / 185.2 |
| step_source_settling (us) | 1.015 / 1.007 | 1.165 / 1.135 | 1.011 / 1.003 | 1.073 / 1.047 |
| step_sink_settling (us) | 1.097 / 1.103 | 1.157 / 1.159 | 1.101 / 1.101 | 1.221 / 1.219 |
| phase_margin (deg) | 69.47 / 65.89 | 69.8 / 66.52 | 68.68 / 64.85 | 72.54 / 69.35 |
| phase_margin_mismatch (deg) | 62.7 / 54.13 | 57.65 / 50.01 | 62.92 / 55.73 | 67.36 / 60.47 |
| step_source_deviation_mismatch (mV) | 166.3 / 181.6 | 137.8 / 149.5 | 192 / 207.1 | 189.3 / 203.7 |
| step_sink_deviation_mismatch (mV) | 149.7 / 164.4 | 127.3 / 142.1 | 180.6 / 197.3 | 182.2 / 197.8 |
| iq_corners (uA) | 23.89 / 24.72 | 21.13 / 22.75 | 24.26 / 24.74 | 23.81 / 24.28 |
| psr_100k (dB, stretch) | 27.59 / 27.21 | 25.57 / 25.29 | 30.34 / 29.89 | 27.11 / 26.7 |
| vbfp_loop_overshoot (%) | 0.7462 / 2.061 | 0.7483 / 0.9555 | 1.211 / 3.731 | 0.2011 / 1.206 |
| vbfn_loop_overshoot (%) | 1.681 / 0.8256 | 1.022 / 0.4745 | 1.967 / 0.7601 | 1.017 / 0.4815 |

## 3. Commands

The make targets are listed below.

| command | what it does |
|---|---|
| `make` | builds the sequencer for ngspice's d_cosim, checks the generated ladder, and draws the core (`make layout`) |
| `make layout` | runs layout/ldo_core.tcl in Magic and writes build/layout/ldo_core.gds |
| `make sim` | the whole macro doing its job at the typical corner (function bench), printing its figures |
| `make test` | the unit tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make plots` | redraws the datasheet's curves in doc/plots from fresh bench runs, with matplotlib in a venv under build/ |
| `make crossings` | the benches at the crossings of the specified ranges, outside CI; logs in build/review |
| `make step-mismatch` | both load steps with 30 mismatch samples at ff_hot_low, outside CI |
| `make review-runs` | the recorded runs of the design review (supply spread, missing IBIAS or VREF, VIN ramp, gate drivers) |
| `make pg-mismatch` | the power-good window bench with 200 mismatch samples at tt, outside CI; log in build/review |
| `make model-params` | refits the model at tt (the model bench through `signoff sim`) and rewrites model/ldo_model_params.svh |
| `make model-test` | compiles the model with the committed parameters and runs the known-answer tests of its fit and comparison |
| `make flow` | takes the sequencer through the stock OpenROAD flow (build/flow) and prints route violations and setup and hold slack |
| `make seq-bench`, `make seq-reset` | the sequencer's bench around the model and its reset bench in Icarus (build/seq) |

`make test` is the test command; `.ci/run` installs what is missing and calls it.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`).
It runs the benches at every corner and with mismatch and judges each figure against the
limits. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending. There are three configurations:

| configuration | kind | what it judges |
|---|---|---|
| signoff/ldo.toml | models | every row of the specification (the locked signoff/ldo.limits.toml) and the project's own rows: the transistor rows on the whole macro with the drawn core's extraction, the model against the transistors at each corner, the sequencer's benches and its flow; the circuit faults and the logic fault |
| signoff/ldo_core.toml | analog | the drawn core alone: DRC, LVS, extraction, its area, one row on its own bench, and the layout fault |
| signoff/ldo_crossings.toml | models | a few rows at crossings of the specified ranges outside the four corners |

## 5. Files

The folders hold the following.

| folder | contents |
|---|---|
| ip/ | the analog blocks, one hand-written ngspice subcircuit each; ip/ldo_ladder.spice is generated by ip/ldo_ladder.py |
| layout/ | the Magic script that draws the core |
| rtl/ | the wake-up sequencer and its make fragment |
| model/ | the real-number model, its fit (model/fit.py) and the generated typical parameters (model/ldo_model_params.svh) |
| flow/ | the sequencer's OpenROAD configuration, constraints and the script that runs the flow and reads its reports |
| benches/ | plain ngspice decks, one per bench; benches/measure holds the measures that the decks share; benches/model the model bench; benches/seq the sequencer's logic benches |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | known-answer cases of the measures, the sequencer's test, the planted faults |
| doc/ | datasheet, design notes, the design review table, plots and their generators |
