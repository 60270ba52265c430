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
rise with a 0.37 us time constant after release. With 10 mA sourced the wake-up still
overshoots: at ff_hot_low with 90 ohm to VSS, VOUT reaches 1.017 V about 2.5 us after
release and is back under 0.95 V 1.2 us later, before power-good is first counted (one run
of the wakeup bench, whole extraction, commit 2bb5560).
A res_high_po divider sets VOUT = 1.5 x VREF, and a window comparator reports power-good.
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

The table below was written by doc/results_table.py from the values of the sign-off run of commit 5c2033c on 2026-12-25 (`.ci/run` on a clean clone, which runs `make test`: 36.8 minutes on 8 cores of a shared machine, last line of every configuration SIGNOFF PASS; the run of commit 0788f08, with the same circuits and layout, wrote the same table). Each cell is the worst figure at that corner over loads and mismatch samples, with their count in parentheses. The rows from phase_margin_mismatch down are the project's own; the others are the specification's. The supply-current rows count VIN alone; the sequencer's VDD current is not included and was not measured, and it flows whenever the clock runs, power-down included.

| row | limit | tt | ss_cold | ff_hot | ff_hot_low | netlist | status |
|---|---|---|---|---|---|---|---|
| vout_accuracy | ≤ 36 mV | 22.94 (30) | 25.35 (30) | 24.03 (30) | 24.67 (30) | extracted macro | met |
| load_regulation | ≤ 20 mV | 8.494 | 11.43 | 11.51 | 11.75 | extracted macro | met |
| step_source_deviation | ≤ 200 mV | 154.6 | 127.3 | 177.3 | 176.5 | extracted macro | met |
| step_sink_deviation | ≤ 200 mV | 147.9 | 128.8 | 176.9 | 178.5 | extracted macro | met |
| step_source_settling | ≤ 10 us | 1.015 | 1.152 | 1.001 | 1.137 | extracted macro | met |
| step_sink_settling | ≤ 10 us | 1.075 | 1.141 | 1.045 | 1.205 | extracted macro | met |
| phase_margin | ≥ 45 deg | 71.73 (5) | 72.89 (5) | 69.77 (5) | 75.8 (5) | extracted bias, core, pass, pg | met |
| iq_typical | ≤ 20 uA | 19.25 | – | – | – | extracted macro | met |
| iq_corners | ≤ 60 uA | 23.51 (30) | 19.93 (30) | 24.47 (30) | 23.8 (30) | extracted macro | met |
| pd_current | ≤ 200 nA | 3.14 | – | – | – | extracted macro | met |
| wakeup_settle | ≤ 20 us | 9.715 (2) | 10.12 (2) | 9.385 (2) | 10.96 (2) | extracted macro | met |
| wakeup_pg | ≤ 20 us | 9.701 (2) | 9.819 (2) | 9.183 (2) | 10.25 (2) | extracted macro | met |
| function_typical | ≤ 36 mV | 4.971 | – | – | – | extracted macro | met |
| function_corners | ≤ 36 mV | 4.971 | 5.98 | 6.538 | 7.152 | extracted macro | met |
| model_agreement | ≤ 25 mV | 2.447 | 2.433 | 5.945 | 6.628 | model; extracted bias, core, pass, pg | met |
| seq_bench | ≤ 0 | 0 | – | – | – | logic | met |
| seq_reset | ≤ 0 | 0 | – | – | – | logic | met |
| seq_route | ≤ 0 | 0 | – | – | – | logic | met |
| seq_setup_slack | ≥ 0 ns | 77.02 | – | – | – | logic | met |
| seq_hold_slack | ≥ 0 ns | 0.1 | – | – | – | logic | met |
| psr_100k | ≥ 30 dB | 30.07 | 30.32 | 29.44 | 26.25 | extracted macro | stretch, missed |
| iq_typical_10ua | ≤ 10 uA | 19.25 | – | – | – | extracted macro | stretch, missed |
| phase_margin_mismatch | ≥ 45 deg | 64.53 (30) | 62.3 (30) | 64.55 (30) | 70.63 (30) | extracted bias, core, pass, pg | met |
| ready_step_deviation | ≤ 200 mV | 68.6 | 86.62 | 87.69 | 110.6 | extracted macro | met |
| ready_step_settling | ≤ 10 us | 1.174 | 1.374 | 1.164 | 1.324 | extracted macro | met |
| pg_undervoltage_trip | ≥ 92 % | 92.76 (30) | 92.77 (30) | 92.77 (30) | 92.78 (30) | extracted bias, core, pass, pg | met |
| pg_overvoltage_trip | ≤ 108 % | 107.4 (30) | 107.4 (30) | 107.3 (30) | 107.4 (30) | extracted bias, core, pass, pg | met |
| pg_undervoltage_trip_3sigma | ≥ 92 % | 92.36 (3sigma, 30) | 92.37 (3sigma, 30) | 92.39 (3sigma, 30) | 92.39 (3sigma, 30) | extracted bias, core, pass, pg | met |
| pg_overvoltage_trip_3sigma | ≤ 108 % | 107.8 (3sigma, 30) | 107.8 (3sigma, 30) | 107.8 (3sigma, 30) | 107.8 (3sigma, 30) | extracted bias, core, pass, pg | met |
| pg_good_in_band_low | ≤ 96 % | 94.87 (30) | 94.76 (30) | 94.96 (30) | 94.97 (30) | extracted bias, core, pass, pg | met |
| pg_good_in_band_high | ≥ 104 % | 104.7 (30) | 104.8 (30) | 104.6 (30) | 104.6 (30) | extracted bias, core, pass, pg | met |
| pg_low_outside | ≥ 1 | 1 (30) | 1 (30) | 1 (30) | 1 (30) | extracted bias, core, pass, pg | met |
| pg_hysteresis_undervoltage | ≥ 0.5 % | 1.03 (30) | 0.8853 (30) | 1.096 (30) | 1.123 (30) | extracted bias, core, pass, pg | met |
| pg_hysteresis_overvoltage | ≥ 0.5 % | 1.14 (30) | 0.9869 (30) | 1.215 (30) | 1.246 (30) | extracted bias, core, pass, pg | met |
| pg_clean_edges | ≥ 1 | 1 (30) | 1 (30) | 1 (30) | 1 (30) | extracted bias, core, pass, pg | met |
| sequencer_rtl_cases | ≤ 0 | 0 | – | – | – | logic | met |
| step_source_deviation_margin | ≤ 180 mV | 154.6 | 127.3 | 177.3 | 176.5 | extracted macro | met |
| step_sink_deviation_margin | ≤ 180 mV | 147.9 | 128.8 | 176.9 | 178.5 | extracted macro | met |
| step_source_deviation_mismatch | ≤ 200 mV | 162.1 (10) | 135.5 (10) | 185.1 (10) | 183.1 (10) | extracted macro | met |
| step_sink_deviation_mismatch | ≤ 200 mV | 150.9 (10) | 133.7 (10) | 180.3 (10) | 181.9 (10) | extracted macro | met |
| nb_loop_overshoot | ≤ 23 % | 10.12 | 8.151 | 11.97 | 9.009 | extracted bias, core, pass, pg | met |
| pb_loop_overshoot | ≤ 23 % | 14.37 | 9.544 | 20.86 | 12.37 | extracted bias, core, pass, pg | met |
| vbfp_loop_overshoot | ≤ 23 % | 2.089 | 0.7791 | 4.3 | 0.8197 | extracted bias, core, pass, pg | met |
| vbfn_loop_overshoot | ≤ 23 % | 5.383 | 2.633 | 1.429 | 0.7533 | extracted bias, core, pass, pg | met |
| trimmed_vout_error | ≤ 12 mV | 5.537 (10) | 6.909 (10) | 6.945 (10) | 7.281 (10) | extracted macro | met |
| trimmed_uv_trip | ≥ 92.8 %, ≤ 93.8 % | 93.5 (10) | 93.53 (10) | 93.46 (10) | 93.53 (10) | extracted macro | met |
| trimmed_ov_trip | ≥ 106 %, ≤ 107 % | 106.7 (10) | 106.7 (10) | 106.8 (10) | 106.8 (10) | extracted macro | met |
| step_source_deviation_trim_ends | ≤ 200 mV | 154.9 (2) | 127.8 (2) | 178.8 (2) | 177.9 (2) | extracted macro | met |
| step_sink_deviation_trim_ends | ≤ 200 mV | 147.8 (2) | 128.8 (2) | 176.9 (2) | 178.5 (2) | extracted macro | met |
| step_source_settling_trim_ends | ≤ 10 us | 1.035 (2) | 1.219 (2) | 1.009 (2) | 1.181 (2) | extracted macro | met |
| step_sink_settling_trim_ends | ≤ 10 us | 1.077 (2) | 1.153 (2) | 1.687 (2) | 1.195 (2) | extracted macro | met |
| iq_vin_spread | ≤ 15 % | 2.54 | 9.935 | 2.242 | 2.238 | extracted macro | met |
| clamped_ivin | ≤ 10 uA | 7.354 | 7.186 | 8.612 | 7.344 | extracted macro | met |
| clamped_gp | ≤ 20 mV | -0.006671 | -0.01285 | 0.9439 | 0.5116 | extracted macro | met |
| clamped_gn | ≤ 20 mV | 0.008833 | 0.008154 | 0.5422 | 0.2982 | extracted macro | met |
| pd_termination_current | ≤ 5 uA | 1.081 (2) | 1.024 (2) | 1.172 (2) | 1.514 (2) | extracted macro | met |
| pd_gp | ≤ 20 mV | 0.002832 (2) | 6.536e-06 (2) | 0.9336 (2) | 0.5006 (2) | extracted macro | met |
| pd_gn | ≤ 20 mV | 0.001485 (2) | -1.287e-05 (2) | 0.5487 (2) | 0.2979 (2) | extracted macro | met |
| model_step_deviation | ≤ 200 mV | 154.5 | 126.7 | 179.5 | 180.5 | model; extracted bias, core, pass, pg | met |
| model_parameters_committed | ≤ 0 | 0 | – | – | – | model; extracted bias, core, pass, pg | met |

Every row is met, the specification's and the project's own, the trimmed rows among them. signoff/pending holds one row, ci:run_time: the whole of CI takes longer than the 30 minutes it should (design notes, section 12.3). Of the stretch rows, which gate nothing: psr_100k missed (30.07, 30.32, 29.44, 26.25 at tt, ss_cold, ff_hot, ff_hot_low); iq_typical_10ua missed (19.25, –, –, – at tt, ss_cold, ff_hot, ff_hot_low).

## 5. Typical curves

The curves below are figures of the whole macro's extraction (the loop gain, as its rows,
of each leaf's own extraction), drawn by doc/plots/plots.py
(`make plots`) from `signoff sim` runs without mismatch, on the circuits and layout of
section 4's run (commit 5c2033c); the load steps
come from the model bench at ff_hot_low, with the real-number model's steps (dashed) beside
the transistors'. The model is judged on its step deviation from its own level before the
edge (row model_agreement, 6.628 mV at ff_hot_low in the CI run); that level, 912.0 mV at
ff_hot_low, lies 12 mV above the transistors', which no row judges.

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
| release | power-good is ignored for 40 cycles, then must be high on 4 consecutive clocks; ready follows |
| no power-good | fault 200 cycles after en_pass; the sequencer keeps waiting |
| en falls | en_pass and ready clear at once, without a clock; en_amp falls on the next edge, en_bias on the one after; the select lines return to code 0 two edges after en_bias falls |

Power-down needs two clock edges after en falls, or three if en falls within a flop's
setup or hold window. Without the clock the output is already high-impedance, with both
gates clamped off and the floating pair open, but the bias and amplifier stay on and draw
7.20 to 8.62 uA from VIN (row clamped_ivin, CI run of section 4). Any low pulse on en, however short,
runs the whole power-down before a new wake-up. A high pulse on en shorter than a clock
period is ignored, since the synchroniser is cleared while en is low before its second flop
passes the pulse on (sequencer bench, 50 ns and 60 ns pulses). A drop of power-good in READY does not
change the state.

## 7. Power-good

PG is high while VOUT lies between two trips of the divider: it falls below 93.3% and
above 106.5% of 0.9 V, nominally at code 0, and rises again about 1% inside. TRIM_UV and
TRIM_OV move each trip in 0.5% steps (section 13). The trips move with
VREF, because the comparators judge VOUT against 1.5 x VREF: a wrong VREF is not seen.
Comparator and divider mismatch spread each trip with a sigma of about 0.3% of 0.9 V, so the
nominal trips lie 4.4 sigma inside 92% and 108% untrimmed (recorded run `make pg-mismatch`,
200 samples at tt, schematic: worst samples 92.36% and 107.45%); trimmed, within +-0.5% of
93.3% and 106.5% (rows trimmed_uv_trip and trimmed_ov_trip, section 4).

## 8. Faults of the references

With IBIAS missing, BIAS_OK holds the gate clamps on and PG low, so the output stays
high-impedance and fault rises 200 cycles after release. With VREF at 0 V the loop
regulates towards 0 V: PG stays low and fault rises, and with 90 ohm to 1.8 V VOUT sits at
0.13 to 0.17 V, so the sink device draws about 18 mA (recorded runs of `make review-runs`
at every corner, extracted core).

## 9. Supplies

VDD and VIN are one rail by definition. With VIN and VDD ramped together over 20 us and
en already high, power-good is never high while VOUT is above 108% (recorded run of `make
review-runs`, every corner, extracted core). A separate logic supply that comes up before
VIN is not supported; an undervoltage lock-out on VIN is later work.

## 10. Area

The assembled macro, ldo_top, measures 458.90 x 290.00 um, 133081 um2 (0.133 mm2), as
`make layout` prints it and its LEF gives it. Each drawn leaf's size is what its script
prints, and its area the figure of its own configuration in the CI run (section 4):

| cell | size (um) | area (um2) | configuration |
|---|---|---|---|
| ldo_top: the four leaves, their wiring, straps and tap ring | 458.90 x 290.00 | 133081 | signoff/ldo_top.toml |
| ldo_core: amplifier, class-AB control, compensation | 193.69 x 203.94 | 39552 | signoff/ldo_core.toml |
| ldo_pass: MP, MN, 10 pF output MIM, Cff, clamps, trimmed divider | 240.00 x 108.60 | 26064 | signoff/ldo_pass.toml |
| ldo_bias | 68.06 x 62.04 | 4223 | signoff/ldo_bias.toml |
| ldo_pg | 65.90 x 136.97 | 9043 | signoff/ldo_pg.toml |

The leaves fill about 59% of the macro; the rest is the 20 um channel between the core and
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
  second switches in the channel under each row. GP, GN, FB, UV, OV, RELEASE, EN_PASS and
  BIAS_OK on the west edge, VIN north, VSS south, VOUT and the 32 select lines east. The
  estimated bus drop from the pass stage's VIN pin through MP to VOUT and the divider's top,
  with the divider's own VSS branch, is 1.37 mV at 10 mA (design notes, section 11).
- **Bias block (layout/ldo_bias.tcl).** The NB and PB groups and the pull-down mirror each a
  common-centroid stack between shorted dummies; NB, PB and BIAS_OK on the east edge.
- **Power-good block (layout/ldo_pg.tcl).** One comparator cell placed twice, its input
  pair common-centroid in its own n-well on the tail, its mirror interdigitated with end
  dummies; the signal pins on the east edge.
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

![The assembled macro, 458.90 x 290.00 um](plots/ldo_top_layout.png)

## 12. Model

model/ldo_model.sv is a real-number model of the macro for system-level simulation. It wraps
the sequencer's RTL, so its enables, ready and fault are the sequencer's own, and steps the
charge balance of VOUT, GP, GN, FB and the two Miller capacitors every 0.1 ns: the pass
devices' currents from their gate voltages, 15 pF at VOUT (10 pF on chip and 5 pF of load),
the divider, the amplifier's transconductance with its peak currents into each gate and its
lag, the floating pair, the gates' capacitances, power-good with its window, hysteresis and
delay, and the clamps that leave VOUT high-impedance while EN_PASS is low. The gates stay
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
no DC current flows in a switch; their leakage at 85 C moves VOUT by about 51 uV.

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
corner, each judged at its corner (`signoff sim signoff/ldo.toml trim --corner
tt,ss_cold,ff_hot,ff_hot_low --samples 10`, commit 951aa12; the CI runs of commits 0788f08 and 5c2033c,
on the same samples, gave the same codes and figures to the printed digit, and their rows are in
section 4):

| corner | codes chosen | VOUT error, untrimmed (mV) | VOUT error, trimmed (mV) | UV trip, trimmed (%) | OV trip, trimmed (%) |
|---|---|---|---|---|---|
| tt | -3 to 4 | 4.65 to 13.54 | 4.56 to 5.54 | 93.08 to 93.50 | 106.21 to 106.66 |
| ss_cold | -3 to 4 | 4.76 to 13.95 | 5.77 to 6.91 | 93.11 to 93.53 | 106.21 to 106.65 |
| ff_hot | -2 to 4 | 4.10 to 13.71 | 5.78 to 6.95 | 93.08 to 93.46 | 106.32 to 106.80 |
| ff_hot_low | -3 to 4 | 4.22 to 14.21 | 5.74 to 7.28 | 93.08 to 93.53 | 106.32 to 106.82 |

The VOUT error is the largest |VOUT - 0.9 V| from -10 to +10 mA; untrimmed, at 27 C and 1.8 V
on the corner's process; trimmed, at the corner. The range holds the untrimmed spread to 4.5 sigma: the recorded run `make trim-range` (200
samples at tt, whole extraction, commit 951aa12) gives a mean of -0.24 mV and a sigma of
8.17 mV, a band of -36.99 to +36.51 mV, against the -71.17 to +73.47 mV that codes +31 and
-32 take out.

## 14. Integration

**Pins of ldo_top** (LEF build/layout/ldo_top/ldo_top.lef, 458.90 x 290.00 um, origin at the
south-west corner; each pin a box at the edge, the rest of the macro an obstruction):

| edge | pins, with their centre along the edge (um) |
|---|---|
| north | VIN 240.32 (10 um, metal4), EN_PASS 211.92, EN_AMP 128.02, VREF 118.42 (metal4) |
| east | VOUT 108.93 (10 um, metal4); IBIAS 250.66, EN_BIAS 240.25 (metal3); PG 72.00 and the select lines (metal2, 0.5 um pitch): SVC2-SVC5 87.43-88.93, SVF7-SVF0 92.58-96.08, SVC1, SVC0, SVC6, SVC7 117.43-118.93, SOV0-SOV7 151.83-156.03, SUV0-SUV7 156.63-160.83 |
| south | VSS 283.35 to 458.90 (metal4) |

VIN is a power pin, VSS ground, VOUT a power output; the others signal or analog.

**VOUT.** The divider's top and the pass devices meet at the macro's VOUT pin, which is the
sense point: route the termination rail from there on wide metal, and keep its resistance
to the terminations inside the application's own budget, since the loop does not see it. The
macro was judged with 5 pF of load capacitance on VOUT beside its own 10 pF; it needs no
other capacitor, and it was not judged with more.

**Supplies.** VIN carries up to 10 mA of sourced load plus the quiescent current, and VSS up
to 10 mA of sunk load: bring each on a strap at least as wide as its pin (10 um of metal4
for VIN; the VSS pin spans 175 um of the south edge). Inside the macro the VIN strap from the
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
