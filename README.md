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
```

## 2. Results

Every row, with its limit and its figure at each corner, on the schematic with wire-load
estimates: no block is drawn yet, so no figure is extracted, and the model is not built.
"Pending" rows stand in signoff/pending with their reason; stretch rows gate nothing.
The table below was written by docs/results_table.py from the values of the sign-off run of commit 61f7c6c on 2026-12-23 (`.ci/run` on a clean clone, which runs `make test`: 834 s on 8 cores, last line SIGNOFF OPEN). Each cell is the worst figure at that corner over loads and mismatch samples, with their count in parentheses. The rows from phase_margin_mismatch down are the project's own; the others are the specification's.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| vout_accuracy | ≤ 36 mV | 20.52 (30) | 24.75 (30) | 24.65 (30) | met |
| load_regulation | ≤ 20 mV | 12.62 | 17.61 | 19 | met |
| step_source_deviation | ≤ 200 mV | 184.3 | 184.6 | 197.2 | met |
| step_sink_deviation | ≤ 200 mV | 187.2 | 183.1 | 189.8 | met |
| step_source_settling | ≤ 10 us | 2.325 | 3.087 | 2.047 | met |
| step_sink_settling | ≤ 10 us | 2.563 | 3.107 | 2.163 | met |
| phase_margin | ≥ 45 deg | 78.95 (5) | 80.86 (5) | 79.07 (5) | met |
| iq_typical | ≤ 20 uA | 19.18 | – | – | met |
| iq_corners | ≤ 60 uA | 22.28 (30) | 19.77 (30) | 39.76 (30) | met |
| pd_current | ≤ 200 nA | 44.27 | – | – | met |
| wakeup_settle | ≤ 20 us | 9.385 (2) | 10.64 (2) | 8.785 (2) | met |
| wakeup_pg | ≤ 20 us | 9.68 (2) | 10.83 (2) | 9.307 (2) | met |
| function_typical | ≤ 36 mV | 7.427 | – | – | met |
| function_corners | ≤ 36 mV | 7.427 | 9.107 | 12.81 | met |
| model_agreement | ≤ 25 mV | – | – | – | pending: not built |
| seq_bench | ≤ 0 | – | – | – | pending: not built |
| seq_reset | ≤ 0 | – | – | – | pending: not built |
| seq_route | ≤ 0 | – | – | – | pending: not built |
| seq_setup_slack | ≥ 0 ns | – | – | – | pending: not built |
| seq_hold_slack | ≥ 0 ns | – | – | – | pending: not built |
| psr_100k | ≥ 30 dB | 20.16 | 19.5 | 20.54 | stretch, missed |
| iq_typical_10ua | ≤ 10 uA | 19.18 | – | – | stretch, missed |
| phase_margin_mismatch | ≥ 45 deg | 77.51 (30) | 78.92 (30) | 78.71 (30) | met |
| ready_step_deviation | ≤ 200 mV | 96.82 | 143.9 | 109.7 | met |
| ready_step_settling | ≤ 10 us | 2.634 | 3.924 | 2.424 | met |
| pg_undervoltage_trip | ≥ 92 % | 92.36 (30) | 92.36 (30) | 92.36 (30) | met |
| pg_overvoltage_trip | ≤ 108 % | 107.8 (30) | 107.8 (30) | 107.8 (30) | met |
| pg_good_in_band_low | ≤ 96 % | 94.72 (30) | 94.62 (30) | 94.79 (30) | met |
| pg_good_in_band_high | ≥ 104 % | 104.7 (30) | 104.8 (30) | 104.6 (30) | met |
| pg_low_outside | ≥ 1 | 1 (30) | 1 (30) | 1 (30) | met |
| pg_hysteresis_undervoltage | ≥ 0.5 % | 0.9038 (30) | 0.7925 (30) | 0.9817 (30) | met |
| pg_hysteresis_overvoltage | ≥ 0.5 % | 0.996 (30) | 0.8832 (30) | 1.099 (30) | met |
| pg_clean_edges | ≥ 1 | 1 (30) | 1 (30) | 1 (30) | met |
| sequencer_rtl_cases | ≤ 0 | 0 | – | – | met |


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

`make test` is the test command; `.ci/run` installs what is missing and calls it.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`).
It runs the benches at every corner and with mismatch and judges each figure against the
limits. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending. There are three configurations:

| configuration | kind | what it judges |
|---|---|---|
| signoff/ldo.toml | models | every row of the specification (the locked signoff/ldo.limits.toml) and the project's own rows, on the whole macro with the drawn core's extraction |
| signoff/ldo_core.toml | analog | the drawn core alone: DRC, LVS, extraction, its area, one row on its own bench, and the layout fault |
| signoff/ldo_crossings.toml | models | a few rows at crossings of the specified ranges outside the four corners |

## 5. Files

The folders hold the following.

| folder | contents |
|---|---|
| ip/ | the analog blocks, one hand-written ngspice subcircuit each; ip/ldo_ladder.spice is generated by ip/ldo_ladder.py |
| layout/ | the Magic script that draws the core |
| rtl/ | the wake-up sequencer and its make fragment |
| benches/ | plain ngspice decks, one per bench; benches/measure holds the measures that the decks share |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | known-answer cases of the measures, the sequencer's test, the planted faults |
| doc/ | datasheet, design notes, the design review table, plots and their generators |
