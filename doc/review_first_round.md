# Review findings

The plan's design review found nine faults, R1 to R9. The table below gives, for each,
the failing case, the fix as built and the run that shows it closed, or says plainly that
it is still open. "CI run" is the sign-off run of `make test` on a clean clone named in the
datasheet's results section; "recorded run" is `make review-runs`, whose logs are in
build/review and whose figures are copied here. All figures are on the schematic with
wire-load estimates.

| id | failing case | fix as built | test or run | status |
|---|---|---|---|---|
| R1 | FB on the inverting input of an inverting pass stage is positive feedback: VOUT latches to a rail. | FB drives INP; the amplifier's GP and GN rise with FB (ldo_core). | CI run: dcload prints VOUT at zero load over VREF, 1.496 at tt (0.8976 V against 1.5 x 0.6 V); loop prints the DC loop gain and its sign, +1 with 54.9 dB at tt and 0 mA. The planted fault swaps the inputs and the loop row fails, as it must. | closed |
| R2 | Zero-load phase margin of 37 to 40 deg from pole splitting at 3 uA, the FB tap's pole and the recycling doublet; a loop break that unloads FB hides part of it. | Cc 2 pF to GP and 3.5 pF to GN; 0.5 pF feed-forward across the ladder's upper leg; pass quiescent about 11 uA at tt; Middlebrook's double injection between FB and INP, which keeps the ladder on the amplifier's gate. Rz is 1.6 kOhm, not the zero-placing value (see the design notes, section 2). | CI run: phase margin 78.95, 80.86 and 79.07 deg at 0 mA at tt, ss_cold and ff_hot; the row phase_margin_mismatch, 30 fixed-seed samples of the whole macro at 0 mA at every corner, worst 77.5 deg at tt. The measure's own cases include a loaded loop where voltage injection alone is 9.5 deg wrong. | closed |
| R3 | 0 to +10 mA in 1 us dips 0.25 to 0.31 V: the gate must fall about 0.3 V in 0.1 to 0.2 us. | Rz and Cc to both gates, the GN branch larger; Rz small so the output's coupling reaches the gates at once; pass quiescent about 11 uA. | CI run: source step 184.3, 184.6 and 197.2 mV, sink step 187.2, 183.1 and 189.8 mV at tt, ss_cold and ff_hot. The loadstep bench prints the amplifier's output-branch currents beside dev_mv: at tt the sink from GN peaks at 2.28 uA from 1.82 uA at rest in the source step, and the source into GP at 1.93 uA from 1.21 uA in the sink step, so the dip is held mostly by the capacitive coupling of Cc and the floating pair, not by the amplifier's slew. The plan's 5 uA into each gate was not built. | closed for the rows; the margin at ff_hot is 1.4% |
| R4 | DIBL at L = 0.15 um multiplies the pass quiescent current with VIN when the replicas see other Vds than the pass devices. | Replicas of MP and MN cascoded to a copy of VOUT; floating pair and its replicas at L = 1 um; one finger of the pass devices each. | CI run: iq_typical 19.18 uA at tt; iq_corners worst 39.76 uA (ff_hot, 30 samples). Recorded run of iq at tt: 18.76 uA at 1.62 V and 20.13 uA at 1.98 V, 7% apart. At ff, 85 C the replica's cascode leaves saturation (see the design notes, section 1), which is why ff_hot draws twice the current of tt. | open in part: the cascode holds at tt and ss_cold only |
| R5 | At ff, 85 C and zero load GP sits about 0.2 V below VIN, and a cascoded source into GP would enter triode. | One long-L lvt mirror output into GP in deep weak inversion, one long-L sink from GN; the floating pair is their cascode. | CI run, loop bench at ff_hot: the GP driver is 90 mV above its Vdsat at 0 mA, 66 mV at -10 mA and 745 mV at +10 mA; the GN driver 343, 844 and 258 mV. Loop and loadstep rows met at ff_hot. | closed, with 66 mV of margin |
| R6 | IBIAS open leaves the gates floating; a wrong VREF gives power-good at the wrong level or a sink of 19 mA while RELEASE waits. | BIAS_OK holds the clamps on and power-good low without bias; the sequencer raises fault 200 cycles after release and keeps waiting. The datasheet states that power-good tracks VREF. | Recorded runs of wakeup at every corner: with IBIAS = 0 the output stays high-impedance (VOUT follows the 90 ohm termination), PG stays low and fault rises; with VREF = 0 PG stays low, fault rises, and VOUT sits at 0.23 to 0.46 V with 90 ohm to 1.8 V (a sink of 15 to 17 mA, bounded by MN). Sequencer test: fault at exactly 200 cycles. | closed; the 15 to 17 mA sink with VREF = 0 is stated in the datasheet |
| R7 | VDD up with en high before VIN: the sequencer releases gates clamped to a VIN near 0 V. | VDD and VIN are one rail, as stated in the datasheet. | Recorded run vin_ramp at every corner: VIN and VDD ramp together over 20 us with en high; VOUT stays below 0.917 V (102%) until power-good, and power-good is never high while VOUT is above 108%. | closed for one rail; an undervoltage lock-out is later work |
| R8 | en falls and the clock stops: en_pass falls only on the third edge and about 12 uA flows. | en_pass and ready are cleared asynchronously by en low. | Sequencer test, case "clock stopped": en_pass and ready low within 1 ns of en, amp and bias wait for the clock; gated as sequencer_rtl_cases. In co-simulation at tt the clear takes 0.23 ns. | closed |
| R9 | One full run would take past 30 minutes on 8 cores. | iq without the clock; the circuit fault aimed at the loop row. | CI run of commit 61f7c6c on a clean clone, 8 cores: `.ci/run` took 834 s in all, of which the spec check took 827 s and the fault 6 s (one configuration, signoff/ldo.toml). | closed |
