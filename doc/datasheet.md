# RAVLO termination-rail regulator, SKY130: datasheet

## 1. Description

RAVLO holds a 0.9 V termination rail (VOUT) from a 1.62 to 1.98 V supply (VIN) while
on-chip line terminations source or sink up to 10 mA, with 10 pF of MIM capacitance on
chip and no external capacitor. A pfet_01v8 of 480/0.18 um sources and an nfet_01v8 of
120/0.15 um sinks. A recycling folded-cascode amplifier drives the PMOS gate (GP) and the
NMOS gate (GN), and a floating class-AB pair carries the signal between them. The pair's
gates are held by replica stacks of the pass devices, whose drains sit at a copy of VOUT so
that the replicas see the pass devices' drain voltage at every supply, which fixes the
quiescent current of the pass devices whatever the supply. A soft start lets VOUT rise with
a 0.37 us time constant after release, so the wake-up does not overshoot.
A res_high_po divider sets VOUT = 1.5 x VREF, and a window comparator reports power-good.
A SystemVerilog sequencer wakes the macro in order and powers it down in reverse.

Every figure in this datasheet is tagged by its source. "Extracted" figures come from
transistor-level ngspice runs in which the drawn core (amplifier, class-AB control and
compensation) is its layout's extraction, with wiring capacitance, and the other blocks are
their hand-written netlists with estimated wire loads. "Schematic" figures come from runs
with every block as its hand-written netlist. "Model" figures come from the real-number
SystemVerilog model (section 12) in Icarus, with its parameters fitted from block simulations
of the extracted core and the other blocks at the same corner. "Logic" figures come from the
sequencer's benches in Icarus and its run through the stock OpenROAD flow.

## 2. Pins

The macro has the following pins.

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
| ready | output | VOUT is qualified |
| fault | output | power-good did not come 200 cycles after release |
| PG | output | power-good, from the window comparator |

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

Every row of the specification is built and met, the model's and the logic's among them. Of
the stretch rows, rejection from VIN at 100 kHz is met (30.1 to 34.9 dB against 30 dB), and
the enabled current at tt, 19.6 uA against 10 uA, is not. The project's own row
step_source_deviation_mismatch is not met (207.2 mV at ff_hot in the worst of 10 samples, 2
of 20 at ff_hot and ff_hot_low above 200 mV) and stands in the pending list with its best
figure after three recorded attempts (design notes, section 8); the nominal load steps are
at most 187.4 mV. At VIN = 1.98 V and tt the enabled current is 19.7 uA, and 19.4 uA at
1.62 V (recorded run of `make review-runs` on the tree of commit 368da67, extracted core);
the specification's 20 uA bound is at 1.8 V.

## 5. Typical curves

The curves below are extracted-core figures, drawn by doc/plots/plots.py (`make plots`) from
`signoff sim` runs without mismatch on the tree they were committed with; the load steps come
from the model bench at ff_hot_low, with the real-number model's steps (dashed) beside the
transistors'.

![DC load regulation at the four corners](plots/load_regulation.png)

![Load steps of 0 to +10 mA and 0 to -10 mA with 1 us edges at ff_hot_low](plots/load_step.png)

![Loop gain and phase at -10, 0 and +10 mA at tt](plots/loop_gain.png)

![Sequencer-driven wake-up into 90 ohm to ground and to 1.8 V at tt](plots/wake_up.png)

## 6. Sequencing

The sequencer runs on the 10 MHz clock. Its steps are given in the table below.

| step | timing |
|---|---|
| en rises | en_bias on the third clock edge (two-flop synchroniser) |
| bias | 20 cycles, then en_amp |
| amplifier | 40 cycles, then en_pass |
| release | power-good is ignored for 40 cycles, then must be high on 4 consecutive clocks; ready follows |
| no power-good | fault 200 cycles after en_pass; the sequencer keeps waiting |
| en falls | en_pass and ready clear at once, without a clock; en_amp falls on the next edge, en_bias on the one after |

Power-down needs two clock edges after en falls, or three if en falls within a flop's
setup or hold window. Without the clock the output is already high-impedance, with both
gates clamped off and the floating pair open, but the bias and amplifier stay on and draw
7.2 to 8.3 uA from VIN (row clamped_ivin). Any low pulse on en, however short,
runs the whole power-down before a new wake-up. A high pulse on en shorter than a clock
period is ignored, since the synchroniser is cleared while en is low before its second flop
passes the pulse on (sequencer bench, 50 ns and 60 ns pulses). A drop of power-good in READY does not
change the state.

## 7. Power-good

PG is high while VOUT lies between two trips of the divider: it falls below 93.3% and
above 106.5% of 0.9 V, nominally, and rises again about 1% inside. The trips move with
VREF, because the comparators judge VOUT against 1.5 x VREF: a wrong VREF is not seen.
Comparator and divider mismatch spread each trip with a sigma of about 0.3% of 0.9 V, so the
nominal trips lie 4.4 sigma inside 92% and 108% (recorded run `make pg-mismatch`, 200
samples at tt, schematic: worst samples 92.36% and 107.45%).

## 8. Faults of the references

With IBIAS missing, BIAS_OK holds the gate clamps on and PG low, so the output stays
high-impedance and fault rises 200 cycles after release. With VREF at 0 V the loop
regulates towards 0 V: PG stays low and fault rises, and with 90 ohm to 1.8 V VOUT sits at
0.13 to 0.17 V, so the sink device draws about 18 mA (recorded runs of `make review-runs`
at every corner, extracted core).

## 9. Supplies

VDD and VIN are one rail by definition. With VIN and VDD ramped together over 20 us and
en already high, VOUT stays below 0.883 V (98%) until power-good, and power-good is never
high while VOUT is above 108% (recorded run of `make review-runs`, every corner, extracted
core). A separate logic supply
that comes up before VIN is not supported; an undervoltage lock-out on VIN is later work.

## 10. Area

The drawn core (amplifier, class-AB control and compensation) measures 158.8 x 157.0 um,
ldo_core.area_um2 = 24627 from signoff/ldo_core.toml (extracted). The rest of the macro is
not drawn. An estimate of the macro, not a drawn figure: the MIM capacitors outside the core
take about 5,600 um2 (the 10 pF output capacitor alone 4,984 um2), the pass devices and the
ladder a few thousand more, so the macro is estimated at 0.04 to 0.05 mm2.

## 11. Layout

The core is drawn by layout/ldo_core.tcl from the kit's device generators in Magic: devices
in rows of one type, each in its own guard ring, the input pair in common centroid with
dummies, the recycling mirrors interdigitated with dummies, each replica amid its floating
pair's copies, and the capacitors beside the trunk bay. The picture is drawn by
doc/plots/layout_png.py.

![The drawn core](plots/ldo_core_layout.png)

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
| clk, rst_n, en | in | as the sequencer's |
| iload_a | in, real | load current in A, positive sourced from VOUT |
| gterm_s, vterm_v | in, real | a termination of gterm_s siemens from VOUT to vterm_v volts (0 S: none) |
| vout_v | out, real | VOUT in V |
| pg, ready, fault, en_bias, en_amp, en_pass | out | as the macro's PG and the sequencer's outputs |

Compile it with the sequencer and a parameter file:
`iverilog -g2012 -I model rtl/ldo_seq.sv model/ldo_model.sv your_bench.sv`. Every
parameter, with its unit, comes from ldo_model_params.svh. model/ldo_model_params.svh is the
typical corner's, generated by model/fit.py and committed (`make model-params` rewrites it;
the model bench fails at tt while it differs from the fit). The model bench writes the file
of each corner into its run folder. The model's load-step deviation stands beside the
transistors' in section 4 (rows model_agreement and model_step_deviation), and its curves
beside theirs in section 5. It does not model noise, supply rejection, mismatch or the
amplifier's settling after EN_AMP (the sequencer's 4 us covers it).
