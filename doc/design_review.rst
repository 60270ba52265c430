===============
 Design review
===============

The plan was reviewed before any design work (findings R1 to R9), the sequencer and the
power-good block once more after the first cut (three cases), the first cut itself by
reading its netlists and benches and by running them at crossings of the specified ranges
(findings C1 to C10), the signed macro with its core drawn (findings D1 to D10), and the plan for the trim and
the assembly (findings E1 to E10). The tables below give each finding's failing case, its severity, the
fix as built and the run or row that covers it.

"CI run" is the sign-off run of `make test` on a clean clone whose figures stand in the
README's results section; its rows are judged on the whole macro with the extraction of
every drawn leaf. "Recorded run" is a make target outside CI (`make review-runs`, `make
crossings`, `make step-mismatch`, `make pg-mismatch`), whose logs are written to build/review.

Plan review
===========

.. list-table:: Findings R1 to R9
   :header-rows: 1

   * - Id and failing case
     - Severity
     - Fix as built
     - Run or row
   * - R1. FB on the inverting input of an inverting pass stage is positive feedback:
       VOUT latches to a rail.
     - Serious
     - FB drives INP; GP and GN rise with FB.
     - CI run: dcload prints VOUT at zero load over VREF (1.5005 at tt); the loop bench prints
       the DC loop gain with its sign (+1). The planted fault swaps FB and VREF at the core's
       pins in the assembly's wiring (layout/ldo_top.tcl), and row wakeup_pg fails on the
       whole extraction, as it must.
   * - R2. Zero-load phase margin of 37 to 40 deg; a loop break that unloads FB hides part
       of it.
     - Serious
     - Cc 2 pF to GP and 4 pF to GN; 1 pF across the ladder's upper leg; double injection
       between FB and INP. Rz is 9.6 and 0.9 kOhm, set for the load steps, not as a
       zero-placing resistor (design notes, section 7).
     - Rows phase_margin and phase_margin_mismatch (30 samples at 0 mA) at every corner.
   * - R3. 0 to +10 mA in 1 us dips 0.25 to 0.31 V.
     - Serious
     - Cc to both gates; a 1:4 output mirror, so the amplifier drives up to 10 uA into GP;
       fast recycling mirrors; a wider floating pair; quiescent current about 11 uA.
     - Step rows at every corner; recorded run `make review-runs` (bench drivers, schematic
       only, since it probes devices): on the source step the sink from GN peaks at 4.2 to
       4.9 uA from 2.3 to 2.4 uA at rest, on the sink step the source into GP at 6.6 to
       7.0 uA.
   * - R4. DIBL at L = 0.15 um multiplies the pass quiescent current with VIN when the
       replicas see other Vds than the pass devices.
     - Serious
     - MRP's drain held at the VOUT copy at every VIN, its current turned round twice
       to VBFP (C3).
     - Rows iq_typical, iq_corners, iq_vin_spread.
   * - R5. GP 0.2 V below VIN at ff, 85 C and zero load; a cascoded source into GP would
       enter triode.
     - Serious
     - One lvt mirror output into GP in weak inversion; MP at L = 0.18 um keeps GP
       0.35 V below VIN at zero load.
     - Recorded run (bench drivers, schematic core, 0 mA): the GP driver 213 mV above its
       Vdsat at ff_hot and 242 mV at ff_hot_low; the loop bench prints GP below VIN at every
       load in CI.
   * - R6. IBIAS open leaves the gates floating; a wrong VREF gives power-good at the wrong
       level or a large sink while RELEASE waits.
     - Serious
     - BIAS_OK holds the clamps and power-good; the sequencer raises fault 200 cycles after
       release; the datasheet states that power-good tracks VREF.
     - Recorded runs of wakeup with IBIAS = 0 and with VREF = 0 at every corner: PG low and
       fault high in both; with VREF = 0 and 90 ohm to 1.8 V VOUT sits at 0.13 to 0.17 V,
       a sink near 18 mA bounded by MN.
   * - R7. VDD up with en high before VIN releases clamped gates at a low VIN.
     - Serious
     - VDD and VIN are one rail (datasheet).
     - Recorded run vin_ramp at every corner: power-good never high above 108%.
   * - R8. en falls and the clock stops: en_pass falls only on the third edge.
     - Serious
     - en_pass and ready cleared asynchronously by en.
     - Row sequencer_rtl_cases; rows pd_termination_current, pd_gp and pd_gn with the clock
       stopped 20 ns after en falls.
   * - R9. One full run past 30 minutes on 8 cores.
     - Moderate
     - Short benches, iq without the clock, the circuit fault aimed at a short row, the
       load sweep as one operating point and a staircase (C5).
     - CI run: 1238 s in all on 8 cores with the model, the sequencer's benches and its flow
       and four planted faults (figure in the README).

Second round
============

.. list-table:: The second round's cases
   :header-rows: 1

   * - Case
     - Severity
     - Fix as built
     - Run or row
   * - A 50 ns low pulse on en between clock edges is never sampled by a plain synchroniser,
       and READY resumes with the rail collapsed.
     - Serious
     - The en synchroniser clears asynchronously while en is low; power-down always
       completes to OFF first.
     - Row sequencer_rtl_cases (50 ns pulse case).
   * - With balanced terminations power-good is high before release, so ready follows
       en_pass while the gates still slew.
     - Serious
     - Power-good is ignored for 40 cycles after en_pass, then must be high on four clocks.
     - Row sequencer_rtl_cases; rows ready_step_deviation and ready_step_settling at every
       corner (bench wakeup_balanced).
   * - No bench checks the power-good window: a stuck comparator passes every row.
     - Serious
     - The pgwin bench forces VOUT slowly through both limits on the macro's own divider,
       with mismatch.
     - The eight pg rows, 30 samples at every corner.

Review of the first cut
=======================

.. list-table:: Findings C1 to C10
   :header-rows: 1

   * - Id and failing case
     - Severity
     - Fix as built
     - Run or row
   * - C1. At 85 C and 1.62 V the load step missed 200 mV on every process corner tried
       (208.4 to 224.8 mV).
     - Serious
     - See C2. Fixed for the specification's rows; the project's own mismatch row for the
       source step is open.
     - Step rows at ff_hot_low (locked): source 185.1 mV, sink 185.4 mV on the extraction
       (CI run). Crossing rows crossing_step_source and crossing_step_sink at heat and low
       supply on every process and at ff with high passives (schematic, CI run). Row
       step_source_deviation_mismatch stays pending (207.2 mV at ff_hot, 2 of 20 samples
       above 200 mV), after four recorded attempts (design notes, sections 7 and 8).
   * - C2. The dip formed in the first 30 ns, held by Cc's coupling alone; the loop crossed at
       0.15 to 0.31 MHz and the amplifier's output moved about 1 uA.
     - Serious
     - Output mirror 1:4 and right mirror 1:4 (up to 10 uA into GP, 5 uA out of GN),
       recycling mirrors at L = 2 um, degeneration 9 kOhm, floating pair of six W = 2,
       L = 0.5 um copies carrying 2.5 uA, asymmetric Rz, quiescent current 20% above the
       finger ratio. The loop now crosses at 0.8 to 1.2 MHz with 66.8 deg at worst (CI run,
       phase_margin; 51.5 deg with mismatch at ss_cold).
     - Step rows with and without mismatch at every corner; phase_margin rows; psr (stretch):
       30.1 to 34.9 dB at 100 kHz, from 19.5 to 20.5 dB (2.8 to 9.6 dB of it, against the
       run of 368da67, from the power-good pair's own well, C10).
   * - C3. VIN current at ff, 85 C rose 51% from 1.62 to 1.98 V as the replica's cascode
       left saturation.
     - Serious
     - MRP's current goes through the cascode into an lvt diode and returns to VBFP through
       two mirrors, so its drain stays at the VOUT copy at every VIN.
     - Row iq_vin_spread (at most 15%): 1.4 to 1.6% at tt, ff_hot and ff_hot_low, 8.2% at
       ss_cold (CI run).
   * - C4. The bias block's NB and PB loops and the replica loops had no stability figure.
     - Moderate
     - NB loop damped (88 fF, 108 kOhm isolation), PB loop (167 fF Miller, 108 kOhm
       isolation); the block benches that named the kit's path are removed, and the
       inner_loops bench replaces them.
     - Rows nb_loop_overshoot, pb_loop_overshoot, vbfp_loop_overshoot, vbfn_loop_overshoot
       (at most 23%, a two-pole loop's 45 deg) at every corner: worst 13.4% (CI run).
   * - C5. Every point of the DC load sweep needed dynamic gmin stepping; function and
       wakeup_balanced reached their operating point only through the transient fallback.
     - Moderate
     - The sweep is a settled staircase in a transient that starts from rest without an
       operating point (signoff's HSPICE mode restarts each dc point cold, and with the
       extracted core even one operating point failed at a few samples); the time counter
       of function and wakeup_balanced got a DC path; the loop deck adds 1 TOhm from every
       node and gmin at 1e-11 S.
     - CI run: the spec check's notes report no operating point from the transient
       fallback.
   * - C6. With the amplifier on and the gates clamped, the floating pair conducted between
       the clamps: 105 uA at tt, the clamps losing their grip.
     - Serious
     - RELEASE from ldo_pass opens the floating pair's drains through transmission gates;
       its gates stay biased, and a soft start keeps the wake-up from overshooting.
     - Rows clamped_ivin (7.3 to 8.7 uA), clamped_gp and clamped_gn (under 1 mV) at every
       corner, no clock (CI run).
   * - C7. At ff_hot_low a 10 mA sink needed GN at 0.96 V, above the reach of the input
       half that drove it: load regulation 26.8 mV.
     - Serious
     - No input drain sits on GN: both INN halves feed the left recycling diode.
     - Row load_regulation at ff_hot_low: 11.64 mV (CI run).
   * - C8. No row checked that power-down leaves the gates clamped and the output
       high-impedance.
     - Serious
     - None needed in the circuit.
     - Bench pd_hiz, 90 ohm to the 1.8 V rail, clock running and stopped: rows
       pd_termination_current (1.0 to 1.5 uA, the divider's), pd_gp and pd_gn (under 1 mV)
       at every corner (CI run).
   * - C9. pg_clean_edges sees only the first rise and fall on each ramp: a bounce at the
       second trip (106.5, 106.6, 106.7%) passes every power-good row.
     - Moderate
     - The pgwin measure counts every crossing of mid-supply on each ramp (pg_edges_up,
       pg_edges_down); pg_clean_edges needs exactly two on each, in order.
     - Known-answer cases pgwin_chatter and pgwin_chatter_down (four edges on one ramp, edges
       not clean) beside pgwin_window (two and two); row pg_clean_edges in the CI run.
   * - C10. The power-good trips' worst of 30 samples puts the window's margin near 2.4 sigma.
       A 200-sample run at tt confirmed the overvoltage side: 2.9 sigma, one sample at 108.06%.
     - Moderate
     - Comparator input pair W=24 L=6 (144 um2, was 64) in its own n-well on the tail,
       mirror ten units a side, hysteresis one unit: sigma 0.289% and 0.317%, 4.4 sigma to either edge
       (design notes, section 3, with the well's effect on supply rejection).
     - Recorded run `make pg-mismatch` (200 samples at tt); rows pg_undervoltage_trip_3sigma
       and pg_overvoltage_trip_3sigma (30 samples, every corner) in the CI run.

Signed macro review
===================

The macro as signed with the core alone drawn (commit a1409b0) was reviewed by reading its
layout scripts, netlists, extraction and documents (findings D1 to D10). "CI run" below is
the sign-off run whose figures stand in the README's results section, with the core, the pass
stage, the bias block and the power-good block each simulated from its extraction.

.. list-table:: Findings D1 to D10
   :header-rows: 1

   * - Id and failing case
     - Severity
     - Fix as built
     - Run or row
   * - D1. The core was placed by device type: GP 74 fF and GN 92 fF of wire, the floating
       pair's switched drains 54 to 56 fF, XL 37 fF; the extraction cost 20 to 25 mV of
       load step.
     - Serious
     - Rows by function: the floating pairs stacked with the output devices and the four
       drain switches between them; mirrors, degeneration resistors and input pair above; the
       step's nets on the lowest track of each channel with an empty track above and a free
       place beside their trunks. Wire now GP 50, GN 60, FPD 30, FND 29, XL 25 fF (design
       notes, section 8.1). Open: the mirrors are interdigitated rows of single devices,
       each in its own ring, not shared-diffusion groups.
     - Rows step_source_deviation_margin and step_sink_deviation_margin (180 mV, nominal) and
       the specification's step rows in the CI run; the capacitance table in the design notes.
   * - D2. The replicas of MP and MN were lone fingers far from arrays not yet drawn.
     - Moderate
     - MRP (10 um) and MRN (3 um) each stand between two shorted dummies of their own size,
       the same finger width and orientation as a finger of the pass arrays, which are drawn
       with MP in 48 fingers of 10 um. They stand on the core's east side, and the assembly
       puts that edge facing the pass stage's gate column across a 20 um channel, GP crossing
       straight (design notes, section 12.5).
     - layout/ldo_core.tcl, layout/ldo_pass.tcl, layout/ldo_top.tcl; LVS of
       signoff/ldo_core.toml, signoff/ldo_pass.toml and signoff/ldo_top.toml in the CI run.
   * - D3. The input pair's halves saw different neighbours (FB to SPA 6.6 fF, to SPB
       1.0 fF); the source nets ran 55 um of metal4 to resistors three rows down.
     - Moderate
     - Degeneration resistors in the row under the pair, in its order: SPA 43 to 27 fF, SPB
       38 to 19 fF. Open: FB still couples 5.0 fF to SPA and 0.9 fF to SPB; the halves do not
       use the tracks as mirror images.
     - Design notes, section 8.1.
   * - D4. The output mirror and both floating-pair rows ended without dummies.
     - Minor
     - A shorted dummy at each end of every matched row: output mirror, both floating
       pairs, the mirrors, the pair, the degeneration resistors, the tail, and MRP and MRN.
     - layout/ldo_core.tcl; LVS of signoff/ldo_core.toml in the CI run.
   * - D5. ldo_core.mag did not reopen on its own; its LEF had no pin classes.
     - Moderate
     - Every leaf's script saves every cell it makes (writeall) and writes its LEF in the
       same Magic session, after giving each port its class and use.
     - The lef check of signoff/ldo_core.toml, ldo_pass.toml, ldo_bias.toml and ldo_pg.toml
       in the CI run.
   * - D6. The extraction seemed to count each MIM's top plate twice.
     - Moderate
     - Confirmed: Magic adds the top plate's metal4 over metal3 at 84.03 aF/um2, 4.2% of the
       MIM, as wiring (0.42 pF on the 10 pF output). On a stand-in extraction without it the
       source steps at ff_hot and ff_hot_low are 0.6 to 1.2 mV worse and the sink steps
       0.4 mV better; the phase margin moves by 0.2 deg. No row is met only because of it (design notes,
       section 8.2), so no 'tool:' row stands.
     - Recorded in the design notes, section 8.2 (scratch runs of `signoff sim`).
   * - D7. No substrate tap in the upper half of the core; the Miller capacitors' bottom
       plates coupled into the substrate.
     - Moderate
     - A p-tap ring round the core's capacitor column, and one round the whole of each drawn
       leaf: core, pass stage, bias and power-good.
     - DRC and LVS of each leaf's configuration in the CI run.
   * - D8. The pass quiescent current spread with sigma near 20%, and the worst source step
       followed it (207.2 mV at ff_hot with 10 samples).
     - Serious
     - MRFN as four units (two parallel pairs in series) at the unit's W/L, with five MFN
       copies in place of six: the same current (19.18 uA from VIN at tt on the schematic),
       sigma of the source step 16% lower. Three other arrangements were tried and not kept
       (design notes, section 8.3). Open: MRFP's share, which needs room for VBFP at 1.62 V,
       -40 C.
     - Rows step_source_deviation_mismatch and step_sink_deviation_mismatch (10 samples, every
       corner) and iq_typical in the CI run.
   * - D9. The README did not say that only the core was drawn; sizes, the clamped current
       and the soft-start resistor differed between documents; `make sim` prints "met on the
       schematic" beside an extracted core.
     - Minor
     - The README's first paragraph says what is drawn, and it has a prerequisites section
       with the tools, PDK_ROOT and FLOW_HOME, run times and what `make sim` prints; sizes
       come from the layout scripts' own output, the clamped current from the CI run, and the
       soft start is 183 kOhm in the design notes as in the netlist.
     - README and datasheet.
   * - D10. No view a chip team needs beyond the core's GDS.
     - Serious
     - The assembled macro, layout/ldo_top.tcl: the four leaves placed and wired with
       straight metal, VIN, VSS and VOUT on wide straps, a p-tap ring, every pin labelled
       with its class and use; ldo_top.gds and ldo_top.lef written in the same Magic session,
       the LEF's 41 pins checked against the pin list. Every macro bench that instantiates
       ldo_top simulates its whole extraction.
     - signoff/ldo_top.toml (DRC, LVS, LEF, the load steps at four corners, two layout
       faults) and signoff/ldo.toml in the CI run; `make lef-check`.

Extended plan review
====================

The plan for the production trim and the assembly was reviewed by hand estimate and one run
log before it was built (findings E1 to E10). "CI run" is as above, on the whole extraction
of the assembled macro.

.. list-table:: Findings E1 to E10
   :header-rows: 1

   * - Id and failing case
     - Severity
     - Fix as built
     - Run or row
   * - E1. Whole-unit taps give steps of about 1% of VOUT; the range had been set from the
       worst of 30 samples, not from sigma.
     - Serious
     - A fine segment of quarter-units, each four equal units in parallel: 0.255% a step
       at code 0. The range checked against 200 mismatch samples: five bits missed the
       4.5-sigma band at both ends, so TRIM_VOUT has six bits, codes -32 to 31 (design
       notes, section 12.2).
     - Rows trimmed_vout_error (every corner, 10 samples), vout_code_step_min and
       vout_code_step_max (signoff/ldo_pass.toml); recorded run `make trim-range`.
   * - E2. Power-good trims at whole-unit taps were too coarse, at 0.25% too narrow; no state
       let a tester force VOUT past the trips.
     - Serious
     - TRIM_UV and TRIM_OV in 0.5% steps from half-units, -2.0 to +1.5%; the sequencer's
       TEST state (amplifier and power-good on, pass gates clamped) while the test pin is
       high; the trim bench finds the trips by forcing VOUT at 0.25 mV/us in that state.
     - Rows trimmed_uv_trip and trimmed_ov_trip (every corner, 10 samples), pg_code_step_min
       and pg_code_step_max; the sequencer's test and bench cases for entering and leaving
       the test state (rows sequencer_rtl_cases and seq_bench).
   * - E3. Off minimum-length transmission gates on FB leak tens of nA at 85 C and put
       n-well junctions on VIN onto FB.
     - Serious
     - Single nfet_01v8 selectors, W = 1, L = 1 um, body on VSS, in an 8 x 8 tree into FB: 94
       pA of leakage with FB's preset at ff, 85 C, 1.98 V, 51 uV of VOUT (the
       generator's comment, from the code bench's leakage probe). The load steps judged at codes -32 and +31.
     - Row vout_code_step_min at ff_hot (monotonic codes); rows
       step_source_deviation_trim_ends, step_sink_deviation_trim_ends and their settling
       rows; phase_margin_mismatch with the selectors on FB; stretch row psr_100k.
   * - E4. A binary search over codes on the whole macro would have taken 22 minutes of CI or
       more.
     - Moderate
     - One search run a sample at code 0 (every tap's voltage at -10, 0 and +10 mA) and one
       judging run at the chosen code; two runs for the power-good trips. The trim takes
       about 1.5 minutes of CI for 40 samples.
     - CI run; each configuration's time in the design notes, section 12.3 (CI run time).
   * - E5. Estimated wire loads go stale and miss coupling onto FB, UV and OV; a LEF from the
       GDS alone loses the pins' class and use; the VSS return was left out of the bus
       estimate.
     - Serious
     - The macro benches run on the whole extraction with its coupling; the LEF is written in
       the Magic session that sets each port's class and use, and its pins are checked
       against the pin list; the core's and the bias block's ground reach the VSS sheet on
       their own track, outside MN's path. Bus estimate with the VSS return: design notes,
       sections 11 and 12.5.
     - signoff/ldo_top.toml (LEF, LVS) and signoff/ldo.toml in the CI run; `make lef-check`.
   * - E6. LVS of the drawn assembly against a netlist with ideal Cw* capacitors fails; copied
       values would count each leaf's wiring twice.
     - Serious
     - ip/ldo_top.spice holds no Cw*; signoff/ldo.toml lists ldo_top with its layout. The
       model's fit lists the leaves and takes each leaf's own extraction, which signoff
       gives beside the whole macro's, so no 'tool:' row is needed.
     - LVS of signoff/ldo_top.toml; the macro's rows in signoff/ldo.toml in the CI run.
   * - E7. A trim aimed at zero load leaves +10 mA 7.3 mV low at ff_hot_low; a +-9 mV row
       could not hold.
     - Serious
     - The search centres the load span from -10 to +10 mA; the row's limit, 12 mV, is the
       written budget: half a step 1.1, half the load span 5.8, drift 3, leakage 1, bus 1 mV.
     - Row trimmed_vout_error; the budget in the design notes, section 12.3.
   * - E8. Decoders and transmission gates in transistors, common-centroid for every tap ratio
       and the trim search would have doubled the benches and CI.
     - Moderate
     - Decoding in the sequencer's RTL; single NMOS selectors driven by select lines, which
       bench sources drive where the sequencer is not in the run; only the code-0 ratios
       common-centroid; the code bench made four times faster; each bench timed before it
       grew.
     - CI run; each configuration's time in the design notes, section 12.3 (CI run time).
   * - E9. A replica drawn as a finger at the same current per finger makes more replica area
       cost current; MRP at 12 um would drop the pass current about 17%.
     - Moderate
     - MP in 48 fingers of 10 um, MRP's width, so W stays 480 um and the ratio with it; more
       area in MRFN (four units) at no current (finding D8).
     - Rows iq_typical, step_source_deviation_mismatch and step_sink_deviation_mismatch in
       the CI run.
   * - E10. D6 unconfirmed, and the 10 pF output MIM would enter the extraction with the pass
       stage.
     - Moderate
     - Settled before any margin figure counted: the top plate's metal4 over metal3 is
       counted again as wiring, 4.2% of each MIM, 0.42 pF on the output; no row is met only
       because of it (finding D6).
     - Design notes, section 8.2.

Power-good in a wake-up
=======================

.. list-table:: Findings W1 and W2
   :header-rows: 1

   * - Id and failing case
     - Severity
     - Fix as built
     - Run or row
   * - W1. Power-good rose above 108% in wake-ups: the taps lagged VOUT and the
       comparators raced.
     - Serious
     - 0.9 pF feed-forward onto each code-0 tap; power-good held low 3 us after release.
     - Rows pg_rise_outside_window and pg_rise_outside_startup (pending at ss_cold).
   * - W2. Rail up in power-down: FB floated beyond the selectors' reach, VOUT fell to
       78.5%, PG rose at 90.8%.
     - Moderate
     - PMOS preset while held: FB to the 90-unit node, 8% under its tap.
     - Row pg_rise_outside_rail_first; make review-runs.

Crossings
=========

Each block's shortest bench ran once at eight crossings outside the four corners, with
`make crossings` (signoff/ldo_crossings.toml, schematic core without wire loads, no
mismatch): slow, typical and both skewed processes at 85 C and 1.62 V; fast at -40 C and
1.98 V; slow at -40 C with low passives; fast at 85 C and 1.98 V with high passives; slow at
85 C and 1.98 V. Every row held there. The figures closest to their limits were the load
steps (at most 171.0 mV, fast with high passives) and the zero-load phase margin (65.9 deg
at worst, fast and cold at 1.98 V), which are kept as the rows of signoff/ldo_crossings.toml
and run in CI. The other benches gave: load regulation at most 11.9 mV, VIN current 17.4 to
20.8 uA, inner-loop overshoot at most 16.1%, wake-up at most 9.2 us to settle and to
power-good, and the power-good trips at 93.2 to 93.3% and 106.6% without mismatch.
