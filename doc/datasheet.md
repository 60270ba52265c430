# RAVLO termination-rail regulator, SKY130: datasheet

## 1. Description

RAVLO holds a 0.9 V termination rail (VOUT) from a 1.62 to 1.98 V supply (VIN) while
on-chip line terminations source or sink up to 10 mA, with 10 pF of MIM capacitance on
chip and no external capacitor. A pfet_01v8 of 480/0.18 um sources and an nfet_01v8 of
120/0.15 um sinks. A recycling folded-cascode amplifier drives the PMOS gate (GP) and the
NMOS gate (GN), and a floating class-AB pair carries the signal between them. The pair's
gates are held by replica stacks of the pass devices, whose drains sit at a copy of VOUT so
that the replicas see the pass devices' drain voltage at every supply, which fixes the
quiescent current of the pass devices whatever the supply. A soft start lets the reference
rise with a 0.37 us time constant after release. A res_high_po divider sets VOUT = 1.5 x
VREF, with feed-forward capacitors from VOUT onto its FB tap and its two power-good taps, so
that the divider follows VOUT's edges, and a preset that holds FB low while the pass devices
are held. The wake-up into 90 ohm to VSS does not overshoot:
once VOUT first comes within 1% of its final value, its largest value is 99.2% to 100.0% of
0.9 V at the four corners. From 90 ohm to 1.8 V VOUT falls through the window and undershoots
to 88.4% at tt and to 91.6% to 94.9% at the other corners, and, when the rail came up while
the macro was powered down, to 88.1% and 91.3% to 95.0% (wakeup bench, whole extraction, CI
run of section 4). A window comparator reports power-good, and holds it low for about 3 us after the
pass devices are released, so that it rises only once VOUT is back inside the window
(section 7).
A SystemVerilog sequencer wakes the macro in order and powers it down in reverse.

A chip places two parts: the analog hard macro ldo_top (GDS and LEF from layout/ldo_top.tcl,
section 11), and the sequencer ldo_seq, synthesisable SystemVerilog that wakes the macro,
latches the trim pins and decodes them into the macro's select lines (section 14).

Every figure in this datasheet is tagged by its source. "Extracted" figures come from
transistor-level ngspice runs on the whole extraction of the assembled macro: the four drawn
leaves (the core with the amplifier, class-AB control and compensation; the pass stage with
its trimmed divider; the bias block; the power-good block) and the wiring between them, with
its capacitance and coupling. A few benches that break the loop inside the macro or force
the divider (the loop gain, the inner loops, the power-good window) instantiate the leaves'
own extractions with an estimate of the wiring between them. "Schematic" figures come from
runs with every block as its hand-written netlist. "Model" figures come from the real-number
SystemVerilog model (section 12) in Icarus, with its parameters fitted from block
simulations of the extracted leaves at the same corner. "Logic" figures come from the
sequencer's benches in Icarus and its run through the stock OpenROAD flow.

## 2. Pins

The regulator, ldo_top with ldo_seq, has the following pins.

| pin | direction | function |
|---|---|---|
| VIN | supply | analog and pass supply, 1.62 to 1.98 V |
| VDD | supply | sequencer logic supply; the same rail as VIN, on its own pin so that its current is measured apart |
| VSS | ground | |
| VOUT | output | 0.9 V rail, and its own sense point |
| VREF | input | 0.6 V reference |
| IBIAS | input | 500 nA reference current, pushed in from outside; the pin sits at 1.04 to 1.33 V |
| clk | input | 10 MHz sequencer clock |
| rst_n | input | asynchronous reset, active low |
| en | input | wake request, asynchronous |
| test | input | while high, a wake-up holds in the test state (section 13) |
| trim_vout[5:0] | input | output level trim, two's complement, -32 to 31 (section 13) |
| trim_uv[2:0], trim_ov[2:0] | input | power-good trip trims, two's complement, -4 to 3 (section 13) |
| ready | output | VOUT is qualified |
| fault | output | power-good did not come 200 cycles after release |
| PG | output | power-good, from the window comparator |

Between the two parts run EN_BIAS, EN_AMP and EN_PASS, and 32 one-hot select lines: SVF0-7
and SVC0-7 (the FB tap), SUV0-7 and SOV0-7 (the power-good taps). The sequencer holds them at
code 0 (SVF0, SVC4, SUV4, SOV4 high) while it is reset and during power-down.

## 3. Operating conditions

The macro is specified over the following conditions.

| quantity | range |
|---|---|
| VIN (= VDD) | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| load | -10 to +10 mA, positive sourced, with 5 pF |
| VREF | 0.6 V |
| IBIAS | 500 nA |
| clock | 10 MHz |

## 4. Electrical characteristics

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

In the same run, in the wake-up of row pg_rise_outside_rail_first (the 1.8 V rail switched on while the macro is powered down), VOUT is within 2% of its final value 10.00, 10.11, 8.13 and 9.09 us after en, and PG is high after 9.13, 9.53, 9.02 and 9.46 us (tt, ss_cold, ff_hot, ff_hot_low); PG rises with VOUT at 97.0% to 99.7% of 0.9 V. The mismatch rows are a new draw of samples against the run of commit 6971be2: they moved both ways (vout_accuracy from 26.1 to 31.9 mV at ff_hot_low, pg_undervoltage_trip from 92.43% to 92.73% at tt), while the figures without mismatch moved by 0.2 mV or less; the cause was not looked into (design notes, section 3).

Every row is met, the specification's and the project's own, the trimmed rows among them, except pg_rise_outside_startup at ss_cold, which stands in signoff/pending with its reason (section 9). signoff/pending also holds ci:run_time: the whole of CI takes longer than the 30 minutes it should (design notes, section 12.3). Of the stretch rows, which gate nothing: psr_100k missed (30.15, 29.52, 29.47, 26.63 at tt, ss_cold, ff_hot, ff_hot_low: met at tt alone; design notes, section 3); iq_typical_10ua missed (19.25, –, –, – at tt, ss_cold, ff_hot, ff_hot_low).

## 5. Typical curves

The curves below are figures of the whole macro's extraction (the loop gain, as its rows,
of each leaf's own extraction), drawn by doc/plots/plots.py
(`make plots`) from `signoff sim` runs without mismatch, on the circuits and layout of
section 4's run (commit 4a6dbe0); the load steps
come from the model bench at ff_hot_low, with the real-number model's steps (dashed) beside
the transistors'. The model is judged on its step deviation from its own level before the
edge (row model_agreement, 7.532 mV at ff_hot_low in the CI run); that level, 897.4 mV at
ff_hot_low, lies 2.7 mV below the transistors' 900.1 mV, which no row judges.

![DC load regulation at the four corners](plots/load_regulation.png)

![Load steps of 0 to +10 mA and 0 to -10 mA with 1 us edges at ff_hot_low](plots/load_step.png)

![Loop gain and phase at -10, 0 and +10 mA at tt](plots/loop_gain.png)

![Sequencer-driven wake-up into 90 ohm to ground and to 1.8 V at tt](plots/wake_up.png)

## 6. Sequencing

The sequencer runs on the 10 MHz clock. Its steps are given in the table below.

| step | timing |
|---|---|
| en rises | en_bias on the third clock edge (two-flop synchroniser); the trim pins are latched on that edge, and the select lines follow a clock later |
| bias | 20 cycles, then en_amp |
| amplifier | 40 cycles, then en_pass; with test high, the test state instead (section 13), until test falls |
| release | power-good is ignored for 40 cycles, then must be high on 4 consecutive clocks; ready follows. The macro holds PG low for about 3 us after release, within those 40 cycles (section 7) |
| no power-good | fault 200 cycles after en_pass; the sequencer keeps waiting |
| en falls | en_pass and ready clear at once, without a clock; en_amp falls on the next edge, en_bias on the one after; the select lines return to code 0 two edges after en_bias falls |

Power-down needs two clock edges after en falls, or three if en falls within a flop's
setup or hold window. Without the clock the output is already high-impedance, with both
gates clamped off and the floating pair open, but the bias and amplifier stay on and draw
7.19 to 8.62 uA from VIN (row clamped_ivin, CI run of section 4). Any low pulse on en, however short,
runs the whole power-down before a new wake-up. A high pulse on en shorter than a clock
period is ignored, since the synchroniser is cleared while en is low before its second flop
passes the pulse on (sequencer bench, 50 ns and 60 ns pulses). A drop of power-good in READY does not
change the state.

## 7. Power-good

PG is high while VOUT lies between two trips of the divider: it falls below 93.3% and
above 106.5% of 0.9 V, nominally at code 0, and rises again about 1% inside. TRIM_UV and
TRIM_OV move each trip in 0.5% steps (section 13). PG changes within 0.94 us of a tap
crossing its trip by 30 mV (row pg_delay_us of signoff/ldo_pg.toml). The trips move with
VREF, because the comparators judge VOUT against 1.5 x VREF: a wrong VREF is not seen.
Comparator and divider mismatch spread each trip with a sigma of about 0.3% of 0.9 V, so the
nominal trips lie 4.4 sigma inside 92% and 108% untrimmed (recorded run `make pg-mismatch`,
200 samples at tt, schematic: worst samples 92.36% and 107.45%); trimmed, within +-0.5% of
93.3% and 106.5% (rows trimmed_uv_trip and trimmed_ov_trip, section 4).

Each power-good tap has a 0.9 pF feed-forward capacitor from VOUT, as FB has its Cff, so
the comparators see VOUT's edges: on the whole extraction at tt the taps follow VOUT within
-7% and +8% from 10 kHz to 5 MHz, where without the capacitors they lagged by up to 35% at
1 MHz. PG is also held low from the release of the pass devices (EN_PASS with BIAS_OK) for
2.8 to 3.3 us (PG_BLANK_S of the model's fit at the four corners in the CI run of section
4), because in a wake-up from a termination to 1.8 V VOUT crosses the whole window in under
0.2 us, faster than the comparators follow.

While the pass devices are held (EN_PASS or BIAS_OK low: in power-down, in a wake-up until
release and in the test state), a PMOS preset ties FB to the divider's node 90 units from VSS,
8% below its code-0 tap. With VOUT pulled to a 1.8 V termination the taps lie beyond what the
NMOS selectors pass (about 0.92 V at ss, -40 C, 1.62 V), and FB would otherwise keep what
Cff coupled onto it when VOUT last moved, up to 1.65 V, so that the loop would sink VOUT far
below the window after release. Held on the preset, FB reads low at release; the preset is
off once the pass devices are released. UV and OV have no preset: while VOUT lies above
about 1.4 V they float, and they follow their taps again once VOUT comes down (design notes,
section 3).

In the sequencer's wake-up PG then never rises while VOUT lies outside 92% to 108% of 0.9 V:
into either termination (row pg_rise_outside_window), after the 1.8 V rail was switched on
from 0 V while the macro was powered down (row pg_rise_outside_rail_first), with VIN, VDD and
the rail brought up together 3 us before en, with VIN and VDD ramped over 2 us under the rail,
and for a second wake-up after a power-down (recorded runs of `make review-runs`); each at the
four corners, and the rail-first cases also at the eight crossings of `make crossings`. VIN
ramps longer than 2 us before en were not run. In the test state the pass devices stay
clamped, so a tester reads PG without the hold after release. Below the supply range PG can
rise early (section 9).

## 8. Faults of the references

With IBIAS missing, BIAS_OK holds the gate clamps on and PG low, so the output stays
high-impedance and fault rises 200 cycles after release. With VREF at 0 V the loop
regulates towards 0 V: PG stays low and fault rises, and with 90 ohm to 1.8 V VOUT sits at
0.13 to 0.17 V, so the sink device draws about 18 mA (recorded runs of `make review-runs`
at every corner, extracted core).

## 9. Supplies

VDD and VIN are one rail by definition. With VIN and VDD ramped together over 20 us and en
already high (row pg_rise_outside_startup), power-good does not rise while VOUT lies outside
92% to 108% of 0.9 V at tt, ff_hot and ff_hot_low. At ss_cold it rises with VOUT at 86.2%
and VIN still at 1.55 V, below its range: the row is pending (section 4). PG can be trusted
once VIN is within 1.62 to 1.98 V. A separate logic supply that comes up before VIN is not
supported; an undervoltage lock-out on VIN, which would hold PG low until then, is later
work.

## 10. Area

The assembled macro, ldo_top, measures 458.90 x 291.60 um, 133815 um2 (0.134 mm2), as
`make layout` prints it and its LEF gives it. Each drawn leaf's size is what its script
prints, and its area the figure of its own configuration in the CI run (section 4):

| cell | size (um) | area (um2) | configuration |
|---|---|---|---|
| ldo_top: the four leaves, their wiring, straps and tap ring | 458.90 x 291.60 | 133815 | signoff/ldo_top.toml |
| ldo_core: amplifier, class-AB control, compensation | 193.69 x 203.94 | 39552 | signoff/ldo_core.toml |
| ldo_pass: MP, MN, 10 pF output MIM, the feed-forward MIMs, clamps, trimmed divider | 240.00 x 108.60 | 26064 | signoff/ldo_pass.toml |
| ldo_bias | 68.06 x 62.04 | 4223 | signoff/ldo_bias.toml |
| ldo_pg | 66.70 x 155.04 | 10358 | signoff/ldo_pg.toml |

The leaves fill about 60% of the macro; the rest is the 20 um channel between the core and
the pass stage, the channels of the signal wiring, the supply straps and sheets, and two
empty corners (south-west beside the power-good block, north-east beside the bias block).
The sequencer is not part of ldo_top: through the stock OpenROAD flow on sky130hd it takes a
70 x 70 um core, 82% full (section 14).

## 11. Layout

Each leaf is drawn by its own script in layout/, from the kit's device generators in Magic,
and signed on its own with DRC, LVS and its LEF; so is the assembled macro. The pictures are drawn by
doc/plots/layout_png.py.

- **Core (layout/ldo_core.tcl).** Rows of one device type each, in guard rings, ordered by
  function: the floating pairs stacked with the amplifier's output devices and the four drain
  switches between them; the recycling mirrors (interdigitated), the degeneration resistors and
  the input pair (common centroid) above. Every matched row has a dummy at each end, and the
  replicas of MP and MN each stand between two dummies of their own size. The nets that leave
  a row run on metal4 trunks in a bay east of the rows, and the MIM capacitors stand east of
  the bay, in a p-tap ring; GP and GN leave on the east edge in metal5, the other pins on the
  north edge. A p-tap ring runs round the cell.
- **Pass stage (layout/ldo_pass.tcl).** West to east: the gate column (the west pins, the
  release gate and the two clamps), then MP as 48 fingers of 10 um over Cff over MN as 40
  fingers of 3 um, each array with a shorted dummy at each end and its source and drain
  sheets, via arrays sized for 10 mA at 85 C; then the 10 pF MIM with the divider's whole
  units under its VSS edge, two rows of 65 placed point-symmetric so that every code-0 ratio
  is common-centroid; then the trim segment, 64 quarter-units in four rows in one serpentine
  with the two half-units at its end, each tap's selector beside it and the 8 x 8 tree's
  second switches in the channel under each row. Over the MIM's north-east corner, beside
  the corridor where FB leaves the trim rows, stands FB's preset, a PMOS in its n-tap ring,
  RELEASE reaching it on metal2 from the gate column. Over the upper trim rows, above their
  select lines, stand the two 0.9 pF feed-forward MIMs, each over the selector of its
  code-0 power-good tap, which its top plate meets on metal4; their bottom plates reach
  VOUT on a metal4 bus. GP, GN, FB, UV, OV, RELEASE, EN_PASS and
  BIAS_OK on the west edge, VIN north, VSS south, VOUT and the 32 select lines east. The
  estimated bus drop from the pass stage's VIN pin through MP to VOUT and the divider's top,
  with the divider's own VSS branch, is 1.37 mV at 10 mA (design notes, section 11).
- **Bias block (layout/ldo_bias.tcl).** The NB and PB groups and the pull-down mirror each a
  common-centroid stack between shorted dummies; NB, PB and BIAS_OK on the east edge.
- **Power-good block (layout/ldo_pg.tcl).** One comparator cell placed twice, its input
  pair common-centroid in its own n-well on the tail, its mirror interdigitated with end
  dummies; under them four logic rows, the enable and output gates and the start-up
  blanking with its 66 fF MIM; the signal pins on the east edge.
- **Macro (layout/ldo_top.tcl).** The four leaves placed by function and wired with
  straight metal, no router: the core west, its east edge (the replicas of MP and MN, the
  trunk bay, GP and GN on metal5) facing the pass stage's gate column across a 20 um channel,
  so that GP crosses straight; the power-good block along the south edge, turned so that its
  inputs face the divider's taps; the bias block over the pass stage, its outputs facing the
  channel. VIN enters on a 10 um strap of metal4 and metal5 from the north pin to the pass
  stage; VOUT leaves on 10 um of metal4 at the east edge beside the divider's top; MN's return
  runs into a sheet of metal3 to metal5 in the south-east corner, which the VSS pin spans,
  and the core's and the bias block's ground reach that sheet on their own track, outside
  MN's path. A p-tap ring runs round the macro. The script saves every cell and writes
  ldo_top.gds and ldo_top.lef in the same Magic session, each pin with its class and use.

![The drawn core](plots/ldo_core_layout.png)

![The drawn pass stage](plots/ldo_pass_layout.png)

![The drawn bias block](plots/ldo_bias_layout.png)

![The drawn power-good block](plots/ldo_pg_layout.png)

![The assembled macro, 458.90 x 291.60 um](plots/ldo_top_layout.png)

## 12. Model

model/ldo_model.sv is a real-number model of the macro for system-level simulation. It wraps
the sequencer's RTL, so its enables, ready and fault are the sequencer's own, and steps the
charge balance of VOUT, GP, GN, FB and the two Miller capacitors every 0.1 ns: the pass
devices' currents from their gate voltages, 15 pF at VOUT (10 pF on chip and 5 pF of load),
the divider, the amplifier's transconductance with its peak currents into each gate and its
lag, the floating pair, the gates' capacitances, power-good with its window, hysteresis,
delay and hold after release, and the clamps that leave VOUT high-impedance while EN_PASS is
low, FB then on the preset's 90-unit share of VOUT. The gates stay
between VSS and VIN. Its equations are in the file's header.

| port | direction | meaning |
|---|---|---|
| clk, rst_n, en, test | in | as the sequencer's |
| trim_vout, trim_uv, trim_ov | in | the trim pins, as the sequencer's; the model's divider ratios follow the codes it latches |
| iload_a | in, real | load current in A, positive sourced from VOUT |
| gterm_s, vterm_v | in, real | a termination of gterm_s siemens from VOUT to vterm_v volts (0 S: none) |
| vout_v | out, real | VOUT in V |
| pg, ready, fault, en_bias, en_amp, en_pass | out | as the macro's PG and the sequencer's outputs |
| svf, svc, suv, sov | out | the sequencer's select lines |

Compile it with the sequencer and a parameter file:
`iverilog -g2012 -I model rtl/ldo_seq.sv model/ldo_model.sv your_bench.sv`. Every
parameter, with its unit, comes from ldo_model_params.svh. model/ldo_model_params.svh is the
typical corner's, generated by model/fit.py and committed (`make model-params` rewrites it;
the model bench fails at tt while it differs from the fit). The model bench writes the file
of each corner into its run folder. The model's load-step deviation stands beside the
transistors' in section 4 (rows model_agreement and model_step_deviation), and its curves
beside theirs in section 5. It does not model noise, supply rejection, mismatch or the
amplifier's settling after EN_AMP (the sequencer's 4 us covers it).

## 13. Production trim

The output level and the power-good trips are trimmed once, in production, by static pins
that the sequencer latches. Code 0 of every trim is the untrimmed design, which every row of
section 4 judges.

| trim | pins | codes | step | range |
|---|---|---|---|---|
| output level | trim_vout[5:0] | -32 to 31, two's complement | 2.30 mV (0.255%) at code 0 | -7.5% (code -32) to +8.6% (code +31) |
| undervoltage trip | trim_uv[2:0] | -4 to 3 | 0.5% of its trip | -2.0% to +1.5% |
| overvoltage trip | trim_ov[2:0] | -4 to 3 | 0.5% of its trip | -2.0% to +1.5% |

A positive code raises VOUT or the trip. TRIM_VOUT moves the FB tap along 64 quarter-units
of the divider, VOUT = 0.6 V x 147 / (98 - code/4); TRIM_UV and TRIM_OV move the power-good
taps by half-units. Single NMOS selectors (L = 1 um) join each tap to the gate it drives, so
no DC current flows in a switch; their leakage at 85 C, with that of FB's preset (section
7), moves VOUT by about 51 uV.

**Pins and timing.** The sequencer takes trim_vout, trim_uv and trim_ov on the clock edge that
raises EN_BIAS, holds them until power-down, and returns its select lines to code 0 two edges
after EN_BIAS falls. The pins have no synchroniser: drive them from static storage (fuses or a
register), and keep them steady from before en rises until EN_BIAS is high. A change while
the macro is awake is taken at the next wake-up only. Codes from about +24 up and from about
-29 down put VOUT beyond the untrimmed power-good trips, so a wake-up there may end in fault.

**Test state.** With test high by the end of the amplifier's 40 cycles, a wake-up runs BIAS
and AMP and then holds in TEST: bias, amplifier and power-good on, the pass gates clamped, VOUT high-impedance. A
tester forces VOUT (through 10 ohm in the sequencer bench) and ramps it through the
trips, reading PG. When test falls, the sequencer goes on to RELEASE and wakes normally.

**Finding the codes.** The project's search (benches/trim/run.sh), which a test program
can follow:
1. At 27 C and 1.8 V and code 0, read VOUT at -10, 0 and +10 mA, and take the code that
   centres the span from -10 to +10 mA on 0.9 V. The simulation reads every tap's voltage,
   which gives each code's VOUT; on silicon, where the taps cannot be read,
   VOUT(c) = VOUT(0) x 98 / (98 - c/4) stands in for them: every drawn step lies within 2% of
   its nominal size in the code bench's samples (rows vout_code_step_min and
   vout_code_step_max of signoff/ldo_pass.toml).
2. In the test state, ramp VOUT down at 0.25 mV/us from 94.4% to 92.0% and up from 105.5%
   to 108.2% of 0.9 V; the falls of PG give the code-0 trips, and the codes whose trips lie
   nearest 93.3% and 106.5% are taken.

**Budget of the trimmed output level**, the limit of the row trimmed_vout_error (design
notes, section 12.3): half a step 1.1 mV, half the load span 5.8 mV, drift from 27 C to the
corner 3 mV, selector leakage 1 mV, bus drop 1 mV: 11.9 mV, against 12 mV. A trim aimed at
zero load would leave +10 mA 7.3 mV low at ff_hot_low before drift; the search aims at the
centre of the load span instead.

**Trimmed figures**, extracted (whole macro), from the search on 10 mismatch samples at each
corner, each judged at its corner (the trim bench in the CI run of section 4, commit 4a6dbe0;
its rows are in section 4):

| corner | codes chosen | VOUT error, untrimmed (mV) | VOUT error, trimmed (mV) | UV trip, trimmed (%) | OV trip, trimmed (%) |
|---|---|---|---|---|---|
| tt | -6 to 6 | 5.80 to 17.85 | 3.95 to 5.23 | 93.08 to 93.47 | 106.26 to 106.75 |
| ss_cold | -6 to 6 | 6.48 to 18.38 | 5.06 to 7.73 | 93.11 to 93.53 | 106.25 to 106.73 |
| ff_hot | -6 to 6 | 5.26 to 18.05 | 5.39 to 7.36 | 93.08 to 93.50 | 106.28 to 106.75 |
| ff_hot_low | -6 to 7 | 5.24 to 19.59 | 5.76 to 6.94 | 93.08 to 93.51 | 106.26 to 106.75 |

The VOUT error is the largest |VOUT - 0.9 V| from -10 to +10 mA; untrimmed, at 27 C and 1.8 V
on the corner's process; trimmed, at the corner. The range holds the untrimmed spread to 4.5 sigma: the recorded run `make trim-range` (200
samples at tt, whole extraction, commit 951aa12) gives a mean of -0.24 mV and a sigma of
8.17 mV, a band of -36.99 to +36.51 mV, against the -71.17 to +73.47 mV that codes +31 and
-32 take out.

## 14. Integration

**Pins of ldo_top** (LEF build/layout/ldo_top/ldo_top.lef, 458.90 x 291.60 um, origin at the
south-west corner; each pin a box at the edge, the rest of the macro an obstruction):

| edge | pins, with their centre along the edge (um) |
|---|---|
| north | VIN 240.32 (10 um, metal4), EN_PASS 211.92, EN_AMP 128.02, VREF 118.42 (metal4) |
| east | VOUT 110.53 (10 um, metal4); IBIAS 252.25, EN_BIAS 241.86 (metal3); PG 73.60 and the select lines (metal2, 0.5 um pitch): SVC2-SVC5 89.03-90.53, SVF7-SVF0 94.18-97.68, SVC1, SVC0, SVC6, SVC7 119.03-120.53, SOV0-SOV7 153.43-157.63, SUV0-SUV7 158.23-162.43 |
| south | VSS 301.42 to 458.90 (metal4) |

VIN is a power pin, VSS ground, VOUT a power output; the others signal or analog.

**VOUT.** The divider's top and the pass devices meet at the macro's VOUT pin, which is the
sense point: route the termination rail from there on wide metal, and keep its resistance
to the terminations inside the application's own budget, since the loop does not see it. The
macro was judged with 5 pF of load capacitance on VOUT beside its own 10 pF; it needs no
other capacitor, and it was not judged with more.

**Supplies.** VIN carries up to 10 mA of sourced load plus the quiescent current, and VSS up
to 10 mA of sunk load: bring each on a strap at least as wide as its pin (10 um of metal4
for VIN; the VSS pin spans 157 um of the south edge). Inside the macro the VIN strap from the
pin to the pass stage drops an estimated 1.8 mV at 10 mA (headroom only), the VSS path under
0.2 mV (design notes, section 12.5). VDD, the sequencer's logic supply, is the same rail as
VIN.

**Around the macro.** A p-tap ring runs round its edge, tied to VSS. Keep switching logic
and clock lines off VREF, IBIAS and the area over the core (the west half); VREF and IBIAS
enter on the north and east edges on narrow metal and should be shielded on their way in.
Nothing may be drawn over the macro: its LEF obstructs every layer up to metal5.

**The sequencer.** ldo_seq (rtl/ldo_seq.sv) is synthesised with the chip's logic or as its
own block (the flow in flow/ gives a 70 x 70 um core on sky130hd, 82% full; its setup and
hold slack at 10 MHz are the rows seq_setup_slack and seq_hold_slack of section 4). Its EN_BIAS, EN_AMP, EN_PASS and the 32 select lines
drive the macro's pins of the same names; PG returns to its pg input. The trim pins must be
driven and steady before en rises (section 13); leaving them floating leaves the trim
undefined.
