# Design notes

Each design failure met while building the macro, with its cause and its fix. Figures are
from `signoff sim` runs of one bench on the schematic without mismatch, unless said. Sections
1 to 6 cover the first cut; section 7 covers the work that brought every row to the four
corners (tt, ss_cold, ff_hot and ff_hot_low) and the crossings between them. Section 8 covers
the drawn core, section 11 the other drawn leaves, and section 12 the production trim and the
assembled macro.

In sections 8 and 11, W0 to W9 name the working trees of the drawing work in the order
they were run (W0 before it began). They were committed on a machine that was shut down
before they landed, so none of them is in the project's history; their changes landed
together, in the commits that hold these sections.

## 1. Amplifier and class-AB control

**Tail at half its current.** The amplifier's tail, drawn as one pfet W=24 L=4 against
W=2 L=4 bias units, carried 1.6 uA instead of 3 uA. The kit's pfet_01v8 threshold moves
with the drawn width, so a wide device is no multiple of a narrow one. Fix: every mirror
repeats the unit's width (the tail is ten W=2 units).

**Floating pair against its replicas.** With the floating pair at W=3 against replicas at
W=1, the pass quiescent current came out at 7.6 uA instead of 4 uA, for the same reason.
Fix: the floating pair is three separate W=1 devices, each a copy of its replica.

**Replica stacks out of headroom at ss, -40 C.** With regular-threshold devices in the
floating pair and its replicas, the PMOS stack needed VBFP below ground at 1.62 V. Fix:
pfet_01v8_lvt and nfet_01v8_lvt for the floating pair and its replicas.

**Recycling sink in triode.** The left folding node sat at 0.07 V, so the 1:3 recycling
sink left saturation and the loop settled with 25 mV of output error. Cause: the cascode's
gate, one diode up, was below its own Vgs plus the sink's Vdsat. Fix: an lvt cascode whose
gate is two diodes up, which puts the folding node near GN's zero-load level (0.58 V at tt);
the systematic output error fell to 0.3 mV.

**GP driver out of compliance at ff, 85 C.** At zero load the pass PMOS needs only 0.13 to
0.17 V of Vsg there, and the first output mirror (lvt W=4 L=4 at 1.5 uA) lost 30% of its
current with that little Vsd, so the loop regulated 17 mV high. Fix: a wide lvt mirror in
deep weak inversion (W=32 L=4).

**Replica cascode drops out at ff, 85 C.** The replica of MP is cascoded to a copy of VOUT,
but at ff, 85 C and 1.98 V the stack puts VBFP at 1.5 V, above the copy, so the cascode is
in triode and the replica sees 0.45 V of Vds against the pass device's 1.06 V. DIBL then
raises the pass quiescent current to about 2.5 times its tt value (VIN current 37.6 uA at
ff_hot, under the 60 uA bound). Left as it is in the first cut and mended later (section 7).

**Sink regulation at ff, 85 C.** With MN at 80 um, a 10 mA sink at ff, 85 C needed GN at
1.07 V, above the source of the amplifier's input half that drives GN, whose drain then left
saturation: load regulation was 30 mV. Fix: MN at 120 um (GN 0.96 V at the same load); load
regulation 19.0 mV at ff_hot.

## 2. Load step

**Source step 336 mV at tt.** The 0 to +10 mA step with a 1 us edge dipped far past
200 mV. In the first 40 ns of the edge the loop cannot act, and the output's drop couples
onto GP through Cc; MP's gate must move about 0.3 V before it conducts the first half
milliampere. Three changes were recorded against it, each run at tt:

| attempt | change | source / sink step |
|---|---|---|
| 1 | Cc 1 pF, or degeneration 60 um instead of 180 um | 327 to 346 mV / 214 to 231 mV |
| 2 | Rz from 54 kOhm to 1.6 kOhm (its Rz*Cc delay held the coupling off the gates) | 231 / 199 mV |
| 3 | pass quiescent from 4 to about 11 uA, GN branch 3.5 pF against GP's 2 pF | 184 / 187 mV |

The quiescent current is bought from the supply-current row: VIN current is 19.2 uA at tt
against the specification's 20 uA.

**Rz against the plan.** The plan puts Rz's zero near p2 at zero load. With Rz at 1.6 kOhm
that zero is far above the loop's crossing, and the phase margin is still 77 to 86 deg at
every corner, so the zero is not needed for stability.

## 3. Power-good

**Trip points outside the window with mismatch.** With the ladder's taps 0.1% and 0.3%
inside 92% and 108%, 4 of 10 mismatch trips fell outside the window. Fix: taps at 105/147
and 92/147 (93.3% and 106.5% nominal), which put the 30 mismatch samples at tt between
92.35% and 107.78%.

**Mismatch of multiplied devices.** `m=5` on a kit MOS gave the group the mismatch of one
unit, because the kit divides its mismatch by sqrt(l*w*mult). Fix: `m=5 mult=5`.

**Hysteresis too large.** A 7:6 mirror ratio assumed weak inversion, but the lvt pair runs
in moderate inversion, and the hysteresis came out at 9 to 10 mV. Fix: a ratio of 1.1 (five
units and a half), 6 mV.

**Chatter at a trip.** The hysteresis switch's charge pushed the first stage against the
transition, and PG toggled near mid-rail (tt mismatch sample 4). A switch moved to the
source end then coupled into the mirror's diode node and made the comparator relax. Fix: the
switch at the drain end, a Schmitt trigger on the output and a 4.5 fF regenerative MIM.

**Output leakage at ff, 85 C.** PG's output PMOS at L=0.15 leaked 52 nA when disabled. Fix:
L=0.25.

**A bounce at a trip passed.** The window measure took only the first rise and fall of PG on
each ramp, so a bounce at the second trip (PG falling at 106.5%, rising again and falling at
106.7%) passed every power-good row. Fix: the measure counts every crossing of mid-supply on
each ramp, and pg_clean_edges needs exactly two on each; two chatter cases, one at each trip,
are among the measure's known answers.

**Trips 2.9 sigma inside the window.** In 200 mismatch samples of the pgwin bench at tt
(`signoff sim signoff/ldo.toml pgwin --corner tt --samples 200` on the tree of commit 368da67
with the counting measure), the trips spread with sigma 0.394% (undervoltage, falling) and
0.454% (overvoltage, rising), means 93.2% and 106.7%: 3.07 and 2.9 sigma from 92% and 108%,
and one sample at 108.06%. Cause: comparator offset, about 2.5 mV at the input, most of it
the 64 um2 input pair's. Fix: input pair W=24 L=6 (144 um2, same W/L), mirror of ten units a
side, hysteresis one unit (ratio still 1.1). The same 200-sample run (`make pg-mismatch`)
then gives sigma 0.284% and 0.312%, mean less 3 sigma 92.41% and mean plus 3 sigma 107.54%:
4.4 and 4.5 sigma to the window's edges, worst samples 92.38% and 107.44%. With the pair in
its own well (below), `make pg-mismatch` gives sigma 0.289% and 0.317%, mean less 3 sigma
92.40% and mean plus 3 sigma 107.55%, 4.4 sigma to either edge, worst samples 92.36% and
107.45%. The taps carry
about twice the gate capacitance; the loop's worst phase margin at ss_cold
(`signoff sim signoff/ldo.toml loop --corner ss_cold --samples 0`) is 69.8 deg after it.

**Supply coupled into the divider through the comparators' wells.** With the larger pair,
the CI run of commit a47e7ca gave 17.0 to 20.3 dB of rejection from VIN at 100 kHz, against
25.3 to 29.9 dB before (stretch row psr_100k), and one loop run (ff_hot, -1 mA) reached its
operating point only through the transient fallback. Cause: the pair's n-well sat on VIN, so
its gate-to-channel capacitance, 2.25 times larger, coupled VIN into the UV and OV taps and
through the ladder into FB. Fix: the pair in its own n-well tied to the tail. `signoff sim
signoff/ldo.toml psr --samples 0` then gives 34.4, 34.9, 32.7 and 30.1 dB (tt, ss_cold,
ff_hot, ff_hot_low), and the ff_hot loop run at -1 mA converges without the fallback.

**Power-good rising outside the window in a wake-up.** The wakeup bench counts PG's
rising edges while VOUT lies outside 92-108% of 0.9 V (row pg_rise_outside_window). On the
whole extraction of commit 464a0d6 it read 1 into 90 ohm to VSS at tt, ff_hot and
ff_hot_low, PG rising with VOUT at 110.4%, 115.5% and 111.0% (`signoff sim
signoff/ldo.toml wakeup --corner tt,ss_cold,ff_hot,ff_hot_low --at vterm=0,1.8`); the VIN
ramp bench, counting the same way, read 1 at the same three corners (110.5% to 115.8%).
Cause: the UV and OV taps sit inside the FB trim segment, 366 and 420 kOhm from AC ground,
and lagged VOUT by about a microsecond. At tt the OV tap peaked at 101% of its share of VOUT
while VOUT reached 112.8%, so the overvoltage comparator never saw the wake-up overshoot,
and the same lag in the segment let the loop overshoot. Second, even taps that follow VOUT
leave a race when VOUT crosses the whole window within 0.2 us, as it does from 90 ohm to
1.8 V: the overvoltage comparator turns good before the undervoltage one turns bad. The
attempts ran the wakeup deck on the whole extraction with the change written into the
extracted netlist, and each was judged at the four corners and at ten crossings of the
ranges (slow, typical and fast at 1.62 and 1.98 V, -40 and 85 C):

1. Feed-forward capacitors of 1.2 pF on the comparators' side of the selectors. The taps
   followed VOUT at tt, but from 90 ohm to 1.8 V the NMOS selectors cut off while VOUT sat
   near 1.8 V, the capacitors held the wrong charge after release, and at ss_cold VOUT
   stayed near 115% for microseconds with PG high (wakeup_settle 13.5 us). Not kept.
2. The capacitors on the divider's own code-0 taps (VT4 and VT56), 0.9 pF each: the taps
   follow VOUT within -7% and +8% to 5 MHz at tt, and the overshoot is gone (VOUT's largest
   value after release 99.2% to 100.0% of 0.9 V). The count was 0 at the four corners, but
   3 of 20 crossing runs (1.98 V, 1.8 V termination) still raised PG at 87.5% to 91.7%: the
   race gives window-good pulses of up to 0.15 us. Kept, with attempt 4.
3. A qualification of PG's rising edge, window-good held for a fixed time. To keep row
   pg_delay_us within 1 us the comparators must answer in about half the time: a doubled
   tail (0.52 uA more from VIN) and a second stage of W 0.42, L 0.5 um gave 0.45 to 0.52 us,
   but the race then lengthened to 0.26 us, and a qualification of about 0.2 us still let
   PG rise at 87.8% (slow, -40 C, 1.98 V). Not kept.
4. Start-up blanking: PG held low from RELEASE rising for a time set by a PB-mirrored
   charge of a 66 fF MIM and a Schmitt trigger, 2.9 us at tt as drawn (the model's fit),
   3.3 us at ss_cold. Every race lies within 1.5 us of release; the comparators, their
   trips and their delay are unchanged. With attempt 2 the count is 0 at the four corners,
   at the twenty crossing runs on the whole extraction (through a copy of signoff/ldo.toml
   with the crossing corners added, under build/, not committed), in the wakeup runs of
   `make crossings` (the eight crossings of signoff/ldo_crossings.toml) and for a second
   wake-up after a power-down (`make review-runs`, four corners, both terminations).

The blanking ends before the sequencer counts power-good (40 cycles after release), so
ready comes as before; PG now rises about 3 us after release at the earliest. Row
pg_delay_us is unchanged (0.935 us at ff_hot_low), since the blanking only follows RELEASE.
A first cut with a 97 fF MIM blanked for 3.8 us at tt, and about 4.4 us at ss_cold, past
the sequencer's 4 us. Experiments outside signoff must read its .spiceinit (HSPICE
compatibility mode): without it the load step at ff_hot read 180.2 mV where signoff reads
177.3 mV. Attempts 1 and 3 ran without it, so their figures are indicative only; attempts 2
and 4 were run with it, and attempt 4 again through signoff on the drawn layout.

**Power-good rising after the termination rail came up in power-down.** The wakeup bench
started from its operating point with the 1.8 V rail already up, where FB sits at the
selectors' reach. With the rail switched on from 0 V at 1 us while the macro is powered
down and en raised at 3 us (row pg_rise_outside_rail_first, commit 2f3b079), the whole
extraction gave PG rising with VOUT at 90.8% at ss_cold after VOUT fell to 78.5%, and at
93.0% at tt after 77.9% (`signoff sim signoff/ldo.toml wakeup --corner ss_cold --at vterm=1.8
--at term_at=1u --at en_at=3u`, and likewise at tt). Cause: with VOUT at the rail the FB, UV
and OV taps sit at 1.1 to 1.3 V, beyond what the NMOS selectors pass at 1.62 V (about 0.92 V
at ss, -40 C), so FB and the comparators' inputs float. VOUT's edge coupled FB to 1.65 V
through Cff, and it stayed there; at release the amplifier saw FB far above the soft start,
MN sank hard and VOUT fell to 78%. The UV line, left high, then discharged into its tap, whose
0.9 pF stretched the recovery, and UV read high while VOUT recovered after the blanking.

Attempts 1 to 3 ran the wakeup deck of a signoff run on the schematic (its netlist copied and
edited, with signoff's .spiceinit), rail first, at the four corners; attempts 4 to 6 edited
the whole extraction of the drawn attempt 3 in the same way, at ss_cold first:

1. FB, UV and OV pulled to VSS through two NMOS in series (gates ENPB and BIAS_OK) while the
   bias is up and the pass devices are held. The lines then read low at release, and the
   ladder had to recharge Cff and the taps' 0.9 pF capacitors, which the resets had pulled
   down through the selectors, through about 400 kOhm: VOUT was still above 130% when the
   blanking ended, and PG rose at 183.7%, 132.9%, 123.1% and 181.8% (ss_cold, tt, ff_hot,
   ff_hot_low). Not kept.
2. PMOS presets, gate on RELEASE, from the code-0 taps VT32, VT4 and VT56: count 0 at ss_cold
   and tt on the schematic, PG rising at 104.0%.
3. PMOS presets from the two nodes that the corridor beside the trim rows carries: first N90
   onto FB and OV and UT0 onto UV (count 0 on the schematic rail first, with the supplies
   coming up with the rail, with a 2 us supply ramp, and with the rail up from the start into
   either termination with a second wake-up), then, so that each line errs the safe way, N90
   onto FB and UV and UT0 onto OV (count 0 rail first, with the supplies coming up with the
   rail, and into either termination), drawn. On the whole extraction the rail-first row read 0 at the four corners, but the
   wakeup with the rail up from the start rose at 91.1% at ss_cold, after VOUT fell to 87.1%
   (recorded run `make review-runs`, wakeup_rewake). The comparators' tails, off in
   power-down, charge from 0.2 V for about 6 us after EN_AMP at ss_cold, past release, and
   through the input pairs' gate capacitance (their wells are on the tail) they carried the
   floating UV and OV lines from 1.2 and 1.4 V to 1.5 and 1.6 V, where the presets, weak at
   -40 C on a VIN well, did not hold them. The lines then discharged into VT4 and VT56, inside
   the FB segment, so FB read high and the loop undershot. Not kept.
4. The FB and UV presets to VSS instead, OV's to UT0: no undershoot at ss_cold, but FB, held
   lower, dragged the trim segment down, and at ff_hot_low the taps lagged as VOUT came down
   from above; PG rose at 108.1% to 108.6%. Attempt 2 on the extraction rose at 88.8% at
   ss_cold (rail up from the start). A precharge of the comparators' tails to VIN while
   disabled removed the undershoot, but it conducts through the input pairs in power-down. Not
   kept.
5. FB's preset alone, from VT32: count 0 in the sixteen runs below, VOUT down to 85.1%.
6. FB's preset alone, from N90 (attempt 3 without the UV and OV presets): count 0 in the
   sixteen runs, rail first and with the supplies coming up with the rail at the four
   corners, rail up from the start into either termination with a second wake-up. PG rose
   at 94.3% to 103.4%; VOUT's lowest value once it first came within 1% of its final value
   was 87.6%. Kept and drawn.

On the whole extraction of the drawn preset (`make review-runs`: wakeup_rewake,
wakeup_rail_with_supplies and wakeup_supply_ramp, four corners) PG never rose outside the
window: rail first (the row's case, run there with a second wake-up), PG rising with VOUT at
97.0% to 103.4%, VOUT down to 88.1%; rail up from the start into 90 ohm to 1.8 V, 97.2% to
103.4%, VOUT down to 88.4%, and to VSS; with VIN, VDD and the rail brought up together 3 us
before en, 95.2% to 99.8%; with VIN and VDD ramped over 2 us under the rail, 95.2% to 99.8%.
`make crossings` gave 0 for both rail-first cases at the eight crossings (95.1% to 104.7%,
schematic core). Longer supply ramps before en were not run. The preset is off once
released, so the loop in regulation is unchanged: psr_100k read 29.60, 29.57 and 26.69 dB
at tt, ss_cold and ff_hot_low with attempt 3 drawn, against 29.47, 29.48 and 26.60 dB in the
CI run of commit 6971be2; with FB's preset alone the CI run of commit 4a6dbe0 read 30.15,
29.52, 29.47 and 26.63 dB at the four corners. What raised tt above 30 dB was not looked
into. That run's mismatch rows are a new draw of samples: they moved both ways
(vout_accuracy from 26.1 to 31.9 mV at ff_hot_low, 36 allowed; iq_corners from 24.90 to
24.25 uA at ff_hot; pg_undervoltage_trip from 92.43% to 92.73% at tt), while the figures
without mismatch moved by 0.2 mV or less. The preset is one more device in the netlist,
and its mismatch is drawn with the others; whether that reordered the draw was not
checked. The divider's code bench now releases the gates and holds the pass
devices off from the bench, so that it reads FB as it regulates, with the preset off.

**Power-good in a VIN ramp below the operating range.** With VIN and VDD ramped together
over 20 us and en high (row pg_rise_outside_startup), PG rises at ss_cold with VOUT at 86.2%
and VIN at 1.55 V (`signoff sim signoff/ldo.toml vin_ramp --corner ss_cold`); commit
464a0d6 rose there at 93.6%, inside the window. The sequencer releases at 1.33 V; below
about 1.6 V at ss, -40 C, the comparators' tail sources lack headroom and their tails follow
the ramping VIN, and each input pair's gate capacitance couples about 65 nA into the
divider (measured through a source in series with each comparator's inputs), so the taps
read 6% to 14% high, and the taps' capacitors lengthen the divider's recovery to about
2 us. With the capacitors cut to 0.66, 0.42 and 0.03 pF PG rose at 88.0%, 89.8% and 93.1%
(the last inside the window by 1.1%), and with a 40 us ramp at 88.7% even with 0.03 pF. The remedy is an undervoltage
lock-out on VIN, which is later work; the row stands in signoff/pending.

**The loop and the wake-up with the taps' feed-forward.** The capacitors also lift the
divider's gain to FB between 100 kHz and 1 MHz, where it had sagged to 0.73 of its ratio.
Between the CI runs of commits 5c2033c and 6971be2 the nominal phase margin went from 69.8
to 75.8 deg to 66.8 to 72.2 deg, the worst of 30 mismatch samples from 62.3 to 54.0 deg
(limit 45), and the load steps moved by less than 1 mV. Row ready_step_deviation (a load
step 0.1 us after ready, limit 200 mV) rose from 68.6-110.6 to 114.4-143.4 mV; PG there is
high before release and now falls for the blanking, and VOUT is still 5.7 mV under its final
value at ready at tt. What moved it was not looked into further.

**Supply rejection with the taps' feed-forward.** Stretch row psr_100k at tt and ss_cold
fell from 30.07 and 30.32 dB (CI run of commit 5c2033c) to 29.47 and 29.48 dB (CI run of
commit 6971be2); at ff_hot_low it rose from 26.25 to 26.60 dB. The CI run's own psr deck at
tt and ss_cold, rerun with the two capacitors deleted from its extracted netlist, reads 30.21
and 30.42 dB. At 100 kHz the comparators' tails carry 5.3% of VIN's ripple and the input
pairs' gate capacitance couples it into the taps: FB, UV and VT4 ripple by 34 mV per volt of
VIN with and without the capacitors, and GP's ripple is the same in both. Through the
capacitors that current now also reaches VOUT, whose 15 pF is about 106 kOhm at 100 kHz, and
VOUT's ripple grows from 30.9 to 33.6 mV per volt. Tried on the same deck at tt: capacitors
of 0.6 pF (29.59 dB), either one alone (29.68 and 29.72 dB), Cff at 0.7 and 1.4 pF with
them (29.61 and 29.37 dB), and the capacitors to VSS in place of VOUT (26.14 dB). Not
restored: it needs less supply coupling into the comparators' tails, which is other work.

## 4. Bias

**Diode references too slow.** 500 nA into 0.45 to 0.8 pF of consumer gates took 0.6 to
2 us, against the sequencer's 2 us before the amplifier wakes. Fix: buffered loops with
50 kOhm isolation resistors; NB settles in 0.17 us and PB in 0.41 us at tt.

**PB loop margin.** The PB loop had 26 to 30 deg of phase margin. Fix: a 100 fF Miller
capacitor with a 370 kOhm zero resistor, 60 to 65 deg.

**Switch leakage.** The BIAS_OK output PMOS at L=0.15 leaked 95 nA at ff_hot. Fix: L=0.5 on
every switch and logic device of the block.

## 5. Sequencer and co-simulation

**Counts halved in co-simulation.** With adc_bridge thresholds at 0.6 and 1.0 V, a clock edge
passed through an unknown state and Verilog saw two rising edges. Fix: one threshold at VDD/2.

**Power-down deadlock.** An early rule held en_bias while en was synchronised high or the
amplifier was on, which left the bias on for good if en returned during power-down. Fix: a
new wake-up waits for both en_bias and en_amp to be low.

**A bench check that counted power-good before its fault.** With the parameters refitted on
the drawn leaves, the sequencer bench's case "overload from release" failed: power-good had
risen once. It rose before release, with the amplifier on and VOUT still floating at 0.865 V,
where the previous power-down had left it, inside the window. The case's 10 ohm short only
comes with en_pass, and its check counted rises from the start of the case. With the earlier
parameters VOUT had floated just below the window's rising trip. VOUT to GP's direct
capacitance alone moved it across (bisected parameter by parameter). Fix: the case counts
power-good's rises from the short on, and now also needs power-good low at its end. The
bench passes with the earlier and the new parameters, and still catches the planted logic
fault (5 failures).

## 6. Benches

**A failed measure in a loop.** The checkpoint measure runs `meas` in a loop, where a failed
measure would keep the last checkpoint's value. Fix: each checkpoint's time and value are
reset to values that fail before each `meas`.

**A window past the run.** ngspice averages over the part of a window that exists. Fix: the
measures that take a window from a vector stop with an error when the window ends after the
run.

## 7. Four corners and crossings

**Load step at 85 C and 1.62 V.** The first cut missed the 200 mV step rows at ff_hot_low
(source 208.4 mV, sink 223.5 mV). The dip formed in the first 35 ns of the 1 us edge, before
MP conducted the first 0.4 mA. At ff, 85 C the kit's pfet_01v8 needs about 80 mV of gate swing
for each factor e of current in weak inversion (50 mV for the nfet), so from the 10 uA
quiescent current GP must fall about 0.27 V. Cc alone moves GP by no more than VOUT, and the
amplifier's mirrors, at L = 8 um, took about 100 ns to act. The attempts, each measured with
`signoff sim` on the loadstep bench (ff_hot_low, source/sink):

| attempt | change | source / sink (mV) |
|---|---|---|
| 1 | loop bandwidth alone: degeneration 180 to 45 um (UGB 154 to 312 kHz); Cc 1 or 4 pF to GP | 207.6 / 207.4; 214 to 234 / 194 to 214 |
| 2 | with the replica fix below, which lowered the quiescent current at ff from about 2.5 times its design value to it: floating pair current doubled (output mirror 1:4, six copies of the floating devices); MP at L = 0.18 um | 216.9 / 236.6 before, 209.9 / 206.9 after |
| 3 | mirrors at L = 2 um (their poles from about 1.7 to 7 MHz); floating pair W = 2, L = 0.5 um; Rz 9.6 kOhm on the GP branch with 1.6 kOhm kept on the GN branch; degeneration 20 um | 201 / 183, then 190.6 / 174.8, then 170.1 / 178.0, then 168.9 / 174.6 |

The third attempt met the aim of 180 mV at every corner: source 146.8, 117.9, 172.7 and
169.3 mV, sink 143.6, 123.1, 173.5 and 174.8 mV at tt, ss_cold, ff_hot and ff_hot_low, with
phase margin 65.9 deg at worst (ff_hot, 0 mA) and 18.80 uA at tt. With 30 mismatch samples at
ff_hot_low (`make step-mismatch`) the worst samples are 189.8 mV (source) and 186.5 mV (sink).
The floating pair's wider, shorter devices carry the step's early current from one gate to
the other faster: the GN branch's coupling pulls GN down and MFN then pulls GP down harder
than Cc alone does.

**Replica's Vds at high VIN.** At ff, 85 C the PMOS stack puts VBFP 0.6 V above VOUT, so the
cascode that should hold MRP's drain at the VOUT copy left saturation and the VIN current rose
51% from 1.62 to 1.98 V. MRP's current cannot flow into a node above its drain, so it now goes
through the cascode into an lvt NMOS diode near 0.36 V and returns to VBFP through an NMOS and a
PMOS mirror. The spread is now 1.6% at tt and at ff, 6.8% at ss_cold (row iq_vin_spread). At
ss_cold VBFP sits near 0.08 V and the reference sink XIEP is in triode, so that loop has little
gain there and the pass quiescent current is lower than designed; the step rows hold there
with the widest margins, so it is left as it is.

**GP near VIN at ff, 85 C, 1.98 V.** With the quiescent current at its design value, MP at
L = 0.15 um sat with Vsg 0.13 V at zero load: its threshold rolls off at that length and DIBL
lowers it further at 1.08 V of Vds. The GP driver then had 17 mV of compliance, load
regulation at ff_hot was 29 mV, and a sink step could not push GP up. Fix: MP at L = 0.18 um,
480 um wide: GP 0.35 V below VIN at zero load, and the GP driver 207 mV above its Vdsat at 0 mA and 141 mV at -10 mA (loop bench, ff_hot).

**GN driven from an input drain.** At ff_hot_low a 10 mA sink needs GN near 0.96 V, but GN was
the drain of an input half whose source sat near 1.04 V. Fix: both INN halves feed the left
recycling diode, and GN is driven only by the right mirror and the floating pair. Load
regulation at ff_hot_low went from 26.8 to 13.3 mV.

**Floating pair across the clamps.** While EN_AMP was high and EN_PASS low the floating pair
conducted between the clamped gates: 105 uA from VIN at tt. Fix: RELEASE (EN_PASS and
BIAS_OK) from ldo_pass also pulls VBFP to VIN and VBFN to VSS, so the pair is open whenever the
gates are clamped: 4.9 to 6.1 uA in that state (row clamped_ivin). That first fix moved VBFP
and VBFN a full volt at each release, at 0.5 V/us, and VOUT overshot to 111.7% of 0.9 V on
wake-up into 90 ohm to ground at tt (108.1% with VBFP and VBFN left biased). Fix: the floating
pair's drains are switched instead, so its gates stay biased, and a soft start feeds VREF to
the amplifier through 183 kOhm (ten res_high_po units, 0.35 x 20 um) into 2 pF, held at VSS until release: the peak is 99.1 to 99.4%
of 0.9 V at the four corners, and the wake-up takes 9.5 us at tt. In that state the stacks stay
biased, so the VIN current is 7.2 to 8.3 uA.

**Power-down leakage through the sense mirror.** MRP's gate floated to 0.4 V below VIN in
power-down, and 25 nA flowed through the new sense mirrors: pd_current 54.7 nA at tt. Fix: a
switch holds MRP's gate at VIN while EN_AMP is low: 2.1 nA.

**NB loop short of margin.** The 20 fF reference capacitor gave the NB loop 36 to 43 deg
(double injection at the follower gate, in a scratch copy), and nb_core overshot 27 to 35% on
the inner-loop bench's 2% IBIAS step. The second pole is nb_core, where the 0.45 pF line shows
through 55 kOhm. Fix: 88 fF and 108 kOhm isolation: 55 to 61 deg, 9.9 to 14.8%.

**PB overshoot set by the line.** With the PB line behind 55 kOhm, more PB margin did not bring
the overshoot down (23.4% at ff_hot with 59 deg). Fix: 108 kOhm isolation with a 167 fF Miller
capacitor, 14.3% at ff_hot. A first cure, a 250 fF Miller capacitor with an 800 kOhm zero,
met the step but let PB settle only 0.35 us before EN_AMP at ss_cold.

**A DC sweep that restarts at every point.** signoff runs ngspice in HSPICE mode, in which
each point of a `dc` sweep is solved from a cold start; the enabled macro reaches its
operating point only through gmin stepping, so each of the 41 points took as long as an
operating point. Fix: one operating point at -10 mA, then a staircase of 41 load levels in a
transient, each held 100 us, VOUT read at the end of each level (0.04 mV from the dc value).
The function and wakeup_balanced decks had a node without a DC path (the time counter), which
sent their operating point to the transient fallback; a 1 TOhm resistor gives it one. With
the drawn core's extraction the one operating point at -10 mA still failed at a few
mismatch samples (a different one with each change of options), so the sweep now starts from
rest without an operating point (uic): the supply and the enables rise as in a wake-up and
the staircase follows. The loop deck's operating point, which needs one for the AC runs,
converges with 1 TOhm from every node and gmin at 1e-11 S.

## 8. The drawn core

**Extraction adds 20 to 25 mV to the load step.** On the first drawing, with every row
starting at the left and wired to a trunk bay on the right, the extracted core gave 199 mV
(source) and 193 mV (sink) at ff_hot, against 175 mV on the schematic; with mismatch, 16 of
40 source samples passed 200 mV. Removing the extracted capacitance net group by net group
showed where it acts (ff_hot_low): the amplifier's mirror nets 10 to 12 mV, GP and GN 9 mV,
the floating pair's switched drains 4 to 6 mV, VBFP and VBFN 2 to 4 mV. The wires, not the
devices, dominate: L = 2 um mirror units have about 20 fF of gate, and their nets carried 40
to 60 fF of wire. The attempts, each with `signoff sim` on the extraction (loadstep, ff_hot):

| attempt | change | source / sink nominal (mV) | source with 10 samples, worst |
|---|---|---|---|
| 1 | rows right-aligned to the bay, devices on GP and GN at the rows' bay end, the MIMs' bottom plates (metal3) on the Rz side, the mirrors' row next to the input pair's | 194.2 / 187.3 | 206.9 mV, 3 of 20 above 200 mV (ff_hot and ff_hot_low) |
| 2 | MRP 10 um instead of 12 um (quiescent current 20% up, VIN current 19.57 uA at tt) and 1 pF across the ladder's upper leg | 192.8 / 182.5 | 206.2 mV, 6 of 20 |
| 3 | GN branch 4 pF with 0.9 kOhm, degeneration 9 kOhm | 187.5 / 185.2 | 207.1 mV, 2 of 20 |

The step rows of the specification are met on the extraction at every corner, but the
project's own mismatch row for the source step is not. The worst samples are those with the
lowest quiescent current (17.2 uA from VIN in the worst, 23.2 uA in the best). Setting the
kit's mismatch of one group of devices to near zero (`mult=1000`, schematic, 10 samples at
ff_hot) showed which matters: the replicas MRP and MRN and the floating pair with its replicas
each take the worst sample from 191.5 to about 181 mV, together to 169 mV; the amplifier's
and the sense mirrors' mismatch moves it by under 1 mV. Enlarging the floating pair and its
replicas to W = 4, L = 1 um made the nominal step 5 mV worse and the worst sample no better
(196.9 against 191.5 mV). A fourth attempt skewed the two translinear loops towards MFN
(MRP 12 um, MRN 2.5 um): on the schematic the worst source sample fell from 191.5 to 185.0 mV
at ff_hot, but on the extraction it was 205.8 mV with 2 of 20 samples above 200 mV, and the
VIN current at tt rose to 20.02 uA, past the specification's 20 uA, so it was not kept. The
row stays in the pending list with the figure of the third attempt, the design as built.
Its Rz of 0.8 kOhm (0.5 um, the generator's shortest) gave 206.3 mV but drew a poly width
error in Magic's rules, so the kept resistor is 0.6 um long.

**A helper proc named like a Magic command.** The layout script's rounding proc was first
called `snap`, which is also a Magic command; the device generators call it, and broke. Fix:
the proc is `on_grid`.

### 8.1 The core re-floored by function

Review findings D1, D3, D4 and D7. The rows of layout/ldo_core.tcl now follow the signal:
from the bottom, the soft start, the NMOS enables and bias, the NMOS floating pair, the NMOS
drain switches with the MRN stack, the output mirror with the PMOS drain switches and the MRP
stack, the PMOS floating pair, then the recycling mirrors, the degeneration resistors and the
input pair, the tail units and the PMOS enables. So the floating pairs are stacked with the
output devices and the four drain switches between them. The mirrors and the degeneration
resistors stand under the input pair. In each row the devices on the step's nets stand
nearest the trunk bay. Every matched row ends in a dummy at each end. The output mirror and
both floating-pair rows now have them too, and MRP and MRN each stand between two dummies
of their own size. A p-tap ring runs round the capacitor column and round the cell. GP and
GN leave on the east edge on metal5, towards the pass stage.

**What the wiring costs, net by net.** The earlier group-by-group removal (above) gave the
order; one net at a time says how much. 50 fF was added from one net to VSS on the schematic,
with `signoff sim signoff/ldo.toml loadstep --schematic`: the source step at ff_hot (169.46 mV
without) and the sink step at ff_hot_low (172.01 mV without).

| net | source step, ff_hot (mV per 50 fF) | sink step, ff_hot_low (mV per 50 fF) |
|---|---|---|
| GP | +4.4 | +0.7 |
| FND (NMOS floating pair's drain) | +4.5 | +0.7 |
| Y (output mirror's gate) | +2.6 | +2.2 |
| XL | +2.2 | +1.3 |
| GN | +1.3 | +1.8 |
| FPD (PMOS floating pair's drain) | +1.3 | +1.8 |
| ZP (Rz-Cc node on the GP branch) | +1.5 | +0.2 |
| DR, DL (mirror diodes) | +0.9, +0.5 | +1.6, +0.8 |
| DN (MRN's drain) | -2.3 | 0.0 |
| every other net of ldo_classab and ldo_ea | within 0.4 | within 0.4 |

The MIM over-count (section 8.2) on GN-ZN and GP-ZP moved the step by under 0.7 mV, so
those capacitors' extracted "wire" is left out of the table below.

**Wire and device capacitance before and after.** Wire is Magic's extraction
(`signoff run signoff/ldo_core.toml`), less the MIM over-count on GP and GN. "Before" is the
layout of commit a1409b0. "After" is the committed layout, as signed in the CI run
that the README's results name. Device is a hand estimate from the netlist: gates at W L x 8.33 fF/um2 (tox
4.148 nm) plus 0.15 fF/um of overlap a side, and junctions at 1 fF/um2 and 0.1 fF/um. It
leaves out MP's and MN's gates in the pass stage, whose GP and GN capacitance are
0.415 and 0.140 pF at tt (ldo_pass sign-off).

| net | wire before (fF) | wire after (fF) | device (fF) |
|---|---|---|---|
| GP | 73.8 | 49.6 | 16.4 |
| GN | 91.6 | 60.3 | 13.4 |
| FPD | 53.9 | 30.1 | 12.2 |
| FND | 56.3 | 29.3 | 11.2 |
| Y | 45.0 | 26.8 | 91.6 |
| XL | 36.8 | 25.4 | 9.1 |
| DL | 49.1 | 34.1 | 76.9 |
| DR | 43.9 | 28.7 | 89.3 |
| SPA, SPB (pair's sources) | 42.9, 37.8 | 26.7, 19.2 | 4.0 each |
| TAIL | 59.7 | 44.5 | 10.4 |

The extraction names SNA and SNB only by position after the re-floor, so they are not in
the table. FB still couples more to SPA (5.0 fF) than to SPB (0.9 fF). The degeneration
resistors are under the pair, in its order, but the two halves do not use the tracks as
mirror images. D3 stays open in the review table.

**Steps taken, with the source and sink steps at ff_hot on the extraction.** Each figure is
from `signoff sim signoff/ldo.toml loadstep --corner ff_hot` with every drawn leaf that had a
layout key at the time. Each line adds its change to the one above. W0 to W9 are the
working trees named at the top of these notes; "final" is the tree that holds them.

| tree | change | source / sink (mV) |
|---|---|---|
| a1409b0 | core extracted, rows by device type | 187.4 / 184.5 |
| W1, W2 | D8 below (MRFN of four units, five MFN copies) and a first order by function, with the replicas at the field's far edge | 190.4 / 184.3 |
| W2 | the replicas beside the bay, GP and GN out on metal5, bias block extracted too | 187.9 / 183.3 |
| W2 | 0.2 pF MIM from MRN's drain to VSS (below) | 186.3 / 183.4 |
| W3, W4 | shorter Y and FND tracks; GP, GN, FPD, FND, Y and XL on the lowest track of each channel with an empty track above, and a free place beside their trunks | 182.3 / 180.2 |
| W5, W6 | pass stage extracted as well | 179.0 / 179.2 |
| W6 | drain switches at half width (NMOS 2 um, PMOS 4 um) | 178.1 / 178.7 |
| W7 | DL and DR on quiet tracks as well | 177.8 / - |
| W8 | power-good block extracted as well | 177.8 / 178.3 |
| final | drain switches back at full width (the model's fit, below) | 178.8 / 178.8 |
| final | Miller capacitor on the GP branch 2.6 pF in place of 2 pF | 178.3 / 176.8 |

At ff_hot_low the same lines gave, source / sink: 177.2 / 179.9 (W8), 178.1 / 180.4
(full-width switches) and 177.8 / 178.6 mV (as signed). The sink step at ff_hot_low is the
closest to the 180 mV of the project's own nominal row. The larger Miller capacitor raised
the phase margin at ss_cold, zero load, from 66.8 to 67.1 deg, and its worst of 30 mismatch
samples there is 55.4 deg (was 58.6 deg with 2 pF and the half-width switches). With 10
mismatch samples, the source step at ff_hot reaches 190.0 mV and the sink step at ff_hot_low
187.6 mV.

**Half-width drain switches broke the model's fit at ss_cold.** At half width (NMOS 2 um,
PMOS 4 um) the switches took 1.0 mV off the source step at ff_hot and 0.5 mV off the sink
step at ff_hot_low, and were kept for a while. The CI run of that tree then missed the
model's agreement at ss_cold: 485.3 mV against 25 mV. At -40 C the smaller switches' series
resistance shapes the floating pair's current against GP and GN. The model's EKV law for the
pair then no longer fits: rms 3.25 and 1.52 against 0.03 and 0.17 at tt, and the fitted
conductance between the gates came out negative. Fix: the switches at full width again
(`signoff sim signoff/ldo.toml model --corner ss_cold` gave 4.3 mV agreement). The 1.5 mV
of sink step they cost at ff_hot_low was won back with the larger Miller capacitor on the GP
branch.

**A capacitor on MRN's drain.** During a source step the falling copy of VOUT lowers XCN's
gate. XCN then pinches and VBFN rises, against the step. 0.2 pF from DN to VSS holds DN
through the step. On the schematic at ff_hot, the source step went from 169.46 to 166.42 mV
and the sink step stayed at 169.5 mV. 0.5 pF gave 166.19 mV. VBFN's loop overshoot at ss_cold
went from 1.6% to 3.5% (limit 23%). No node of the PMOS replica does the same for the sink
step. 200 fF on AP, DP, SP, QP, VCP, VBFP, NBA, PBA, BN, VCN or RFNA moved the sink step at
ff_hot_low by under 0.1 mV.

**Tried and not kept** (schematic, on the tree W5):
- Cff at 1.5 pF: the ff_hot source step went from 164.75 to 164.47 mV and the ff_hot_low sink
  step from 170.96 to 170.17 mV, with 1.6 deg less phase margin at ss_cold.
- The output mirror at W = 1, L = 0.5 um: VOUT at zero load fell from 0.9005 to 0.894 V. The
  amplifier's gain dropped.
- An eleventh tail unit: the sink step at ff_hot_low was 0.6 mV worse.
- Both Miller capacitors 8% larger on a side (tree W1): source -2.1 mV, sink +1.8 mV
  at ff_hot. The GN branch's alone at 8% either way traded 2.3 to 2.9 mV between the two
  steps.
- The mirrors moved down beside the floating pairs, with the pair above the MFP row: GN's
  wire fell by 3.5 fF, but XL, DL and DR grew by 6 to 13 fF each.

**A via4 drawn at its cut size.** GP's and GN's metal5 ports first did not connect: LVS
found the port nets empty. Magic draws a contact as its cut plus the metal enclosure, so a
0.8 um via4 square left no cut in the GDS. Fix: via4 drawn 1.18 um square.

### 8.2 The MIM capacitors in the extraction (D6)

Magic's extraction adds the top plate's metal4 over metal3 (the kit's overlap figure
84.03 aF/um2, 4.2% of the MIM's 2 fF/um2) as wiring across every MIM. The kit's
cap_mim_m3_1 model is already the whole capacitance, w x l x 2 fF/um2, so that part is
counted twice. Across each MIM, on the extractions of the tree W5:

| MIM | device (pF) | wire across it (fF) | of which over-count (fF) |
|---|---|---|---|
| output, 70.6 um | 10.0 | 496.3 (VOUT-VSS) | 418.8 |
| Cff, 22.3 um | 1.0 | 54.3 (FB-VOUT) | 41.8 |
| Cc on GN, 44.7 um | 4.0 | 174.6 (GN-ZN) | 167.9 |
| Cc on GP, 31.5 um | 2.0 | 88.3 (GP-ZP) | 83.4 |
| soft start, 31.6 um | 2.0 | 103.3 (INS-VSS) | 83.9 |
| VBFP and VBFN filters, 15 um | 0.45 each | 33.7, 38.7 | 18.9 each |
| MRN's drain, 10 um | 0.2 | 17.7 | 8.4 |

On the two Miller capacitors the extra 4% moved the step by under 0.7 mV on the schematic.
On the output it adds 0.42 pF to VOUT. A stand-in extraction has these overlaps taken out
(build/scr, from the netlists that `signoff extract` writes, with `extracted =` keys in a copy
of signoff/ldo.toml). It was set against Magic's own extraction on the tree W8,
with every leaf extracted (`signoff sim ... loadstep`, nominal):

| step | Magic's extraction (mV) | without the over-count (mV) |
|---|---|---|
| source, ff_hot | 177.79 | 179.01 |
| sink, ff_hot | 178.26 | 177.88 |
| source, ff_hot_low | 177.20 | 177.82 |
| sink, ff_hot_low | 179.89 | 179.43 |

The phase margin at ss_cold, zero load, was 66.54 deg without the over-count and 66.76 deg
with it (tree W5). So the over-count makes the source steps 0.6 to 1.2 mV better
than they are, and the sink steps 0.4 mV worse. Every specification row holds on the
stand-in, and so do the project's 180 mV nominal rows. No row is met only because of the
over-count, so no 'tool:' row stands. The stand-in is a scratch run, not a check of the
project; the CI run judges Magic's extraction.

### 8.3 The pass quiescent current's spread (D8)

Each attempt is on the schematic, with `signoff sim signoff/ldo.toml loadstep --corner ff_hot
--samples 10 --schematic` for the source step and operating points (a scratch deck) for the
currents. Before (tree W0): VIN current 19.325 uA at tt. Source step 167.63 mV
nominal, 157.85 to 191.96 mV over 10 samples, sigma 9.72 mV.

| attempt | change | VIN current, tt | source step, nominal / worst of 10 (sigma) |
|---|---|---|---|
| 1 | MRFP and MRFN each four units, two in series twice (the unit's W/L at 4x area) | 23.04 uA: a series pair runs weaker than one unit, so the pass current rose 37% | 162.98 / 171.13 (5.63) |
| 2 | both as three parallel pairs in series | 19.55 uA | 175.05 / 190.12 (9.27): the split moved to MFN |
| 3 | MRFP three parallel pairs, MRFN two, five copies of each floating device | 19.495 uA | 169.3 / 177.44 (5.35), but VBFP clipped near 0.07 V at ss_cold, 1.62 V, and the VIN current's spread over the supply at ss_cold reached 14.7% of the 15% allowed |
| kept | MRFN two parallel pairs in series, five MFN copies, MRFP and six MFP as before | 19.181 uA | 169.46 / 181.78 (8.16) |

The kept change halves MRFN's threshold mismatch, which the review counted at 18% of the
variance. It costs no current: the fifth MFN copy in place of a sixth brings the pass current
back, and the split between MFP and MFN with it. The VIN current's spread over the supply at
ss_cold is 9.98%. On the extraction (core, bias and pass) the source step
at ff_hot over 10 samples was 164.8 to 186.4 mV (sigma 7.71), on the tree W5 with the pass stage's layout key. The third attempt's PMOS
composite would take MRFP's share too, but only with VBFP's sink given room at 1.62 V,
-40 C: that stays open. Nothing was taken from the bias block or the power-good comparators,
since the kept change needs no current.

## 9. Model

Figures from `signoff sim signoff/ldo.toml model --corner X -j 1` on the extracted core.

**Source step 15 to 25 mV too shallow at ff_hot and ff_hot_low.** The first fit missed the
25 mV agreement at ff_hot_low (25.03 mV; ff_hot 23.97 mV). Driving the model's VOUT equation
with the transistors' own gate waveforms gave the dip within 2 mV, so the error was in the
gates: GP's capacitance had been taken from low-frequency admittance (0.49 pF, against about
0.59 pF from 10 to 300 MHz) and held fixed. Fix: each gate's capacitance fitted over 10 to
300 MHz, plus a part that grows as the pass device turns on, from a second AC run with the
device on. Agreement then 8.3, 5.3, 11.7 and 11.1 mV (tt, ss_cold, ff_hot, ff_hot_low).

**Fits that stopped or ran away.** At ss_cold GN's capacitance fell slightly with MN on, and
the fit refused a negative part: the part may now be negative while the total stays positive.
Under the planted narrow MN the direct VOUT-to-GN capacitance fitted at -1 fF: it is bounded
at zero, with a known-answer case from that run. A peak current fitted at 1e116 A, because a
+-0.2 V sweep of FB never saturated the GN output: the sweep is +-0.45 V. The amplifier's lag
fitted 1.5% low when normalised to the lowest frequency; a known-answer case caught it, and
the gain is now fitted with the lag.

**Gates past the rails.** With VOUT shorted to ground through 10 ohm (the sequencer bench's
case of a load the macro can't hold), GP fell to -0.39 V, MP delivered 90 mA and held
0.90 V, so power-good never fell and no fault came; after the short VOUT overshot to 1.98 V.
Fix: both gates held between VSS and VIN, as the amplifier's output devices and the clamps
hold them. VOUT then sits at 0.65 V under the short, and the sequencer bench's 70 checks pass.

## 10. Sequencer flow

**Floorplan nearly full.** A 40 x 40 um core was 89% full: it routed clean, but in four
detailed-route iterations (19 violations, then 0). Fix: a 50 x 50 um core, 57% full, clean
in three. Hold slack at the fast corner stays near the flow's 0.1 ns repair margin, on the
reset synchroniser's flop-to-flop path.

**The trim latch and decoder outgrew the floor.** With the trim latch and the registered
select lines, synthesis gives 232 cells, 71 of them flops (2,820 um2): they alone would fill
113% of the 50 x 50 um core. Fix: a 70 x 70 um core in a 90 x 90 um die, 10 um each side for
the 54 pins; routed, 369 cells and 3,860 um2, 82% full as the flow reports it, no route
violations. The trim pins have their own input constraint. Setup slack 77.02 ns and hold
slack 0.100 ns (the CI run of commit 5c2033c, rows seq_setup_slack and seq_hold_slack).

## 11. The drawn leaves

**The pass stage (layout/ldo_pass.tcl).** MP is 48 fingers of 10 um, the replica MRP's
width, so W stays 480 um and the ratio with it. MN is 40 fingers of 3 um. Each array has a
shorted dummy at each end, source and drain sheets, and via arrays. The 10 pF MIM has Cff and
the ladder under its VSS edge. The clamps and the release gate stand in a PMOS row over the
arrays.
- *Two shorts on the first cut.* The MIM generator draws each bottom-plate contact as a
  metal4 strip, and the VOUT metal4 ran over them (FB-VOUT and VSS-VOUT). Fix: Cff sits in a
  0.45 um slot of the VOUT metal4, and the 10 pF MIM is turned so that its strip runs along
  its VSS edge.
- *A bench that found no bias.* The GP capacitance bench first fed its gate bias through
  1 GOhm. At 85 C the clamp's leakage of a few nA pulled GP to VIN. Fix: 1 MOhm.

**Bus resistance (E5).** Extraction is capacitance only, so this is a hand estimate at 10 mA
from the kit's nominal sheet and via resistances: metal1 and metal2 0.125, metal3 and metal4
0.047, metal5 0.0285 ohm/sq; mcon 9.3, via1 4.5, via2 and via3 3.41, via4 0.38 ohm a cut.
Squares and cuts are counted on the drawn layout of tree W9. The three metal sheets
were also checked with a numerical solve of the drawn shapes.

| path | main terms | total |
|---|---|---|
| VIN pin to MP | metal4 13 mOhm, via3 5.1 (671 cuts), via2 12.4 (275), via1 5.8 (775), strips 8, mcon 12.8 (725) | 57 mOhm, 0.57 mV |
| MP to VOUT pin and the ladder's top | mcon 13.4, via1 6.0, strips 8, via2 12.9, via3 5.1, metal4 with metal5 33 | 78 mOhm, 0.78 mV |
| MN's VSS return, as the ladder's bottom sees it | the strap between the ring's via row and the edge, about 0.03 square | 0.02 mV |
| sum | | 1.37 mV, against 2 mV |

This holds if the assembly's straps meet the north and east edges along the arrays. Fed
only at the pin labels, the sum is about 2.1 mV. MN's whole return to its pin is 113 mOhm
(1.13 mV), but none of it lies in the ladder's path. The ladder's bottom and the amplifier's
ground leave on their own VSS branch. The ladder's top carries 0.5 uA, so its wire adds
nothing.

**The bias block (layout/ldo_bias.tcl).** When the Miller MIM first stood in a north
column, LVS shorted pb_core to VIN. The MIM's metal4 plate wire crossed a VIN metal4 track,
because the track the two shared had been placed beyond the cap's own tracks. Fix: a plate
never takes a shared track; it gets a track of its own nearest the cap. The drawn block
takes 1.42 to 1.67 us from EN_BIAS to NB and PB within 1 mV, against the 1 us that the
schematic gave. The wake-up rows take it in, and the bias block's own row (2 us, with
BIAS_OK) is met at every corner.

**The power-good block (layout/ldo_pg.tcl).** The first drawing put every device in its own
ring: 20 fF of wire on stage1 and 100 fF on the mirror's diode node. Its delay row measured
1.12 to 1.30 us, against 1 us. A first compact redraw made stage1 worse (23 fF): the diode
line and stage1 ran side by side, and full-width drain contacts coupled onto the gates. What
fixed it, in order of effect: the diode units' drains tied at their gates, with no diode
line; the two middle units of the pair sharing a drain; the pair contacted over the middle
of each unit only; the kick capacitor on the stage1 spine. The diode node's remaining 33 fF is
mostly the fringe of the mirror's 8 um gate poly, which comes with the unit. The row's
delay runs from the UV or OV pin crossing its trip to PG changing. From the source's own
edge, through the ladder's 400 kOhm, the worst is 1.002 us at ff_hot_low (printed as
pg_delay_edge_us, no row), 0.935 us from the pin.

## 12. Production trim and the assembled macro

### 12.1 The trimmed divider

The divider keeps its 147 units of about 12.2 kOhm, with FB at 98, the undervoltage tap at
105 and the overvoltage tap at 92 units from VSS at code 0, so code 0 is the untrimmed design
that every other row judges. Between 90 and 106 units the string is a segment of 64
quarter-units, each four units in parallel, and between 106 and 107 two half-units, each two
in parallel: every unit is the same res_high_po device, 390 in all (ip/ldo_ladder.py writes
ip/ldo_ladder.spice, and `make ladder-check` compares the committed netlist with its output).
TRIM_VOUT c (-32 to 31) takes the tap at 98 - c/4 units, so VOUT = 0.6 x 147 / (98 - c/4):
2.30 mV (0.255%) a step at code 0, from -7.5% at code -32 to +8.6% at code +31. TRIM_UV and
TRIM_OV (-4 to 3) take the taps at 105 - u/2 and 92 - o/2 units, 0.5% steps of their trips.
Only the code-0 ratios are common-centroid in the drawing; the trim segments are contiguous,
since the trim takes out their error.

The selectors are single nfet_01v8 of W = 1, L = 1 um, body on VSS, gates from the
sequencer's 1.62-1.98 V lines. FB is reached through an 8 x 8 tree: tap t on SVF(t mod 8) to a
group node, group node g on SVC(g) to FB, so one first-level and one second-level switch are on
and seven off second-level switches with their group nodes reach FB. No DC current flows in a
selector: each only joins a tap to a gate. The power-good taps have one level each. At ff,
85 C, 1.98 V and code 0 the 88 selectors and FB's preset (section 3) leak 94 pA from
their drain and source junctions and 1e-7 pA through the off channels, which moves the
regulated VOUT by 51 uV, 0.02 of a step
(`signoff sim signoff/ldo_pass.toml ladder_codes --corner ff_hot --samples 0 --schematic --at
leak_probe=1`, the figure in the generator's comment). The tree doubles FB's capacitance to
ground, from 0.59 to 1.09 pF in the model's refit on the whole extraction, against Cff's
1.05 pF.

The rows on the drawn divider (signoff/ldo_pass.toml, 10 samples at each corner) judge every
code step of TRIM_VOUT, TRIM_UV and TRIM_OV between 0.5 and 1.5 nominal steps; a step of the
wrong sign makes the smallest step negative, so the same rows judge monotonicity. Four planted
faults of the drawing (a unit left hanging on FB and on UV, the FB taps and the OV select
ports in reverse order) are caught by them.

### 12.2 Range: five bits, then six (three attempts at most; two were needed)

`make trim-range` takes 200 mismatch samples of the untrimmed output level at tt (the centre
of VOUT's span from -10 to +10 mA, benches/trim/untrimmed.sp) and checks that the mean
plus and minus 4.5 sigma lies inside what the codes can take out (benches/trim/range.py).

| attempt | divider | reach (mV) | mean, sigma (mV) | 4.5-sigma band (mV) | result |
|---|---|---|---|---|---|
| 1 | 5 bits, 32 quarter-unit taps, 94 to 102 units | -34.44 to +36.73 | -1.44, 8.49 | -39.65 to +36.77 | outside, both ends |
| 2 | 6 bits, 64 quarter-unit taps, 90 to 106 units | -71.17 to +73.47 | -0.24, 8.17 | -36.99 to +36.51 | inside, 34 mV and 37 mV to spare |

Attempt 1 ran on the five-bit divider, before the macro benches took the assembly's
extraction; attempt 2 on the whole extraction of the assembled macro (`make
trim-range` on commit 951aa12). Attempt 2's band would still miss the five-bit reach at its
low end by 2.6 mV. The 10 samples of each CI corner spread less (sigma 4.6 to 4.8 mV): they
are too few for a range, which is why the range is judged on 200. The sixth
bit doubled the FB segment (64 quarter-units, 256 units) and brought the select lines to 32
(an 8 x 8 tree for FB), as the plan allowed where the range must widen. Codes from about +24 up and from about -29
down set VOUT beyond the untrimmed power-good trips: the sequencer bench's wake-ups at codes
-32 and +31 (0.83 V and 0.98 V in the model) may end in fault rather than ready, and the bench
accepts either there while it checks the select lines and the VOUT ratio.

### 12.3 The search

The trim search is one command bench (benches/trim/run.sh) on the whole extraction, two
ngspice runs a sample. vout.sp holds code 0 at 27 C and 1.8 V on the corner's process, reads
VOUT, FB and all 64 taps at -10, 0 and +10 mA, and takes the code whose VOUT span is centred
nearest 0.9 V: the loop holds the selected tap at the voltage that FB had, so code c gives
VOUT(c) = VOUT(0) x V(FB) / V(tap c) at each load. It then judges that code at the corner
itself, from -10 to +10 mA in 5 mA levels. Both runs are staircases in time, as the load sweep
is (section 7), because the enabled macro's operating point needs gmin stepping and failed at
some samples on the extraction. pg.sp is the tester's run in the sequencer's test state: bias
and amplifier on, pass devices clamped, VOUT forced down through the undervoltage trip and up
through the overvoltage trip at 0.25 mV/us; each code-0 trip, scaled by its tap's share of
VOUT, gives the codes nearest 93.3% and 106.5%, which are judged at the corner.

Written budget of the trimmed output level, the limit of row trimmed_vout_error: half a step
1.1 mV, half the load span at the worst corner 5.8 mV (11.6 mV at ff_hot_low), drift of the
trimmed offset from 27 C to the corner 3 mV, selector leakage 1 mV (51 uV measured), bus drop
1 mV (estimates in 12.5): 11.9 mV, against 12 mV. The whole extraction with mismatch gives
load spans up to 12.23 mV (ff_hot_low, the run below), so that line is 0.3 mV short; the
drift and leakage lines are far larger than what the runs show, and the worst trimmed error
is 7.28 mV.

Figures, `signoff sim signoff/ldo.toml trim --corner tt,ss_cold,ff_hot,ff_hot_low --samples
10` on commit 951aa12 (the same samples as CI; the CI runs of commits 0788f08 and 5c2033c
gave the same codes and figures to the printed digit):

| corner | codes chosen | untrimmed error (mV) | trimmed error (mV) | trimmed span (mV) | UV codes, trimmed UV (%) | OV codes, trimmed OV (%) |
|---|---|---|---|---|---|---|
| tt | -3 to 4 | 4.65 to 13.54 | 4.56 to 5.54 | 8.06 to 8.78 | -1 to 1, 93.08 to 93.50 | -1 to 0, 106.21 to 106.66 |
| ss_cold | -3 to 4 | 4.76 to 13.95 | 5.77 to 6.91 | 10.68 to 12.00 | -1 to 1, 93.11 to 93.53 | -1 to 0, 106.21 to 106.65 |
| ff_hot | -2 to 4 | 4.10 to 13.71 | 5.78 to 6.95 | 11.01 to 12.20 | -1 to 1, 93.08 to 93.46 | -1 to 1, 106.32 to 106.80 |
| ff_hot_low | -3 to 4 | 4.22 to 14.21 | 5.74 to 7.28 | 11.12 to 12.23 | -1 to 1, 93.08 to 93.53 | -1 to 1, 106.32 to 106.82 |

The untrimmed error is read at 27 C and 1.8 V on the corner's process, the trimmed error at
the corner. What is left after the trim is half the load span and a little more, as the budget has
it: the trimmed error is half the span plus 0.1 to 1.3 mV at every sample, the part of a step
that the code cannot take out and the offset's drift from 27 C to the corner.

**The power-good ramp.** The first ramp ran at 0.25 mV/us from 95.6% to 91.1% and from
104.4% to 110%, 410 us of run. At 0.5 mV/us every trip moved by 0.1% of VOUT (2 samples at tt),
so the comparators lag a slow ramp by about 0.1% at 0.25 mV/us, a fifth of the trimmed trips'
+-0.5% window; the search and the judge read the trips alike. Kept: 0.25 mV/us over 94.4% to
92.0% and 105.5% to 108.2%, about 4.5 sigma of the code-0 trips, in 232 us of run. A trip
outside a ramp leaves power-good with fewer than two falls, and the run stops with an error.

**Run time.** The trim bench takes about 1.5 minutes of CI on 8 cores, 40 samples (the run
above), against the 5 minutes allowed. Every macro bench runs with KLU (`[spice] options`):
a load step on the whole extraction ran in 0.59 of the default solver's time, with the same
figures. The code bench set each of its 73 codes by alterparam and reset, which
rebuilds every device; it now alters the select sources and solves again, which gave the
same steps to eleven digits in a quarter of the run (10 samples at ff_hot_low).

**CI run time (pending, row ci:run_time).** `.ci/run` on a clean clone of commit 5c2033c,
with an empty HOME, took 36.8 minutes on 8 cores of a shared machine, against the 30 minutes
it should take. The steps before the sign-off (build, layout, LEF check, the measurement,
sequencer and model tests) took 4.6 minutes; `make signoff` then starts the seven
configurations at once, and each ended, counted from that start: ldo_bias 0.2, ldo_pg 0.5,
ldo_core 1.8, ldo_crossings 2.8, ldo_top 4.5, ldo_pass 9.0 and ldo 32.2 minutes (spec 27.4,
faults 4.9). The run of commit 0788f08, the same circuits and benches, took 42.7 minutes
(ldo 37.3, spec 32.6), so the shared machine moves the total by a sixth. The macro's configuration sets the time. Its benches, in core-seconds of ngspice under the 8-way load of
an earlier CI run (commit 2bb5560): loadstep 5547 (104 runs), pgwin 3520, loop 3346, iq 1392,
trim 1305, dcload 1230, model 1105, function 747, wakeup 548, pd_hiz 485, wakeup_balanced 467.
A run under that load is about 2.6 times slower than the same run alone, and about a fifth of
a load step run alone is ngspice's front end, before the first time point. The benches that
instantiate ldo_top simulate its whole extraction; loop, pgwin and inner_loops instantiate
each leaf's own extraction. Commit b37616e, with each leaf extracted and the wires between
them estimated, took 28.7 minutes of CI, about four fifths of this run; but it had neither
the trim bench nor the trim-end load steps (16 more loadstep runs), so the two runs do not
show what the whole extraction alone costs.
Three attempts:
1. The code bench alters the select sources and solves again, where it rebuilt every device
   for each code: a quarter of its run (commit 951aa12). Kept.
2. The load-step deck with reltol 1e-5 and steps up to 20 ns: three times faster, but the
   source step read 0.9 mV low at tt with TRIM_VOUT +31 (the time step, section 12.5). Not
   kept.
3. `make signoff` runs every configuration at once, each into its own log, so the leaves'
   configurations no longer wait for the macro's (commit 9b5c0fd). Kept: the leaves end
   within the macro's configuration, which alone remains.
No row was dropped and no row sampled less. The row stays pending with its best figure, the
36.8 minutes above. The CI run of commit 6971be2 (the power-good taps' feed-forward and
start-up blanking, and the VIN ramp bench as a row) took 58.2 minutes, the macro's
configuration spec 42.6 and faults 7.1 of them; it was not run again to split what the four
VIN ramp runs and the larger power-good block add from the shared machine's load. The CI
run of commit 4a6dbe0 (FB's preset, and four more wakeup runs for row
pg_rise_outside_rail_first) took 85.6 minutes, the macro's spec 67.9 and faults 11.6 of
them; the faults' benches had not changed since 6971be2, so most of the rise is the
machine's load, which was not measured apart. An earlier cut, the load step's edge at 2 us from the operating point in
place of 5 us (commit a306296), made each load step about an eighth shorter with the same
figures at tt and ff_hot.

### 12.4 The sequencer's latch, decoder and test state

The sequencer takes the trim pins on the edge that raises EN_BIAS, holds them while EN_BIAS is
high and returns to code 0 from the edge after it falls; it decodes them into the 32 one-hot
select lines a clock later, so no decoder of transistors enters the analog benches, where
bench sources drive the lines (benches/trim_lines.inc, generated by benches/trim_lines.py).
With the test pin high the wake-up holds in TEST after AMP: bias, amplifier and power-good
on, the pass gates clamped, so that a tester can force VOUT and find the trips.

### 12.5 The assembly

layout/ldo_top.tcl places the four leaves and wires them with straight metal: the core west,
its east edge (the replicas, the trunk bay, GP and GN on metal5) facing the pass stage's gate
column across a 20 um channel, so that GP crosses straight; the power-good block along the
south edge, turned so that its inputs face the divider's taps; the bias block over the pass
stage. It saves every cell and writes ldo_top.gds and ldo_top.lef in the same Magic session,
after giving each port its class and use; `make lef-check` compares the LEF's pins with the
pin list (41 pins, VIN power and VSS ground). The macro is 458.90 x 290.00 um (133081 um2);
the leaves fill about 59% of it.

Supplies, estimated by hand at 10 mA from the kit's sheet resistances, since the extraction
is capacitance only:
- VSS: MN's return enters a sheet of metal3 to metal5 in the south-east corner (176 x 78 um,
  about 0.013 ohm/sq for the three) through a 10 um column under the pass stage; from the
  column to the VSS pin about 0.015 ohm, 0.15 mV. The divider's bottom sits at the pass
  stage's VSS pin, so VOUT moves by half of that, under 0.1 mV. The core's and the bias
  block's ground come down their own track into the sheet's west end, outside MN's path.
- VOUT: the pass stage's VOUT pin is 2.6 um from the macro's east edge, on 10 um of metal4;
  the divider's top is at the pass stage's pin, so the sense point is the macro's VOUT pin
  within a few milliohms.
- VIN: a 10 um strap of metal4 and metal5 runs about 100 um from the north pin to the pass
  stage: about 0.18 ohm, 1.8 mV at 10 mA. It lowers MP's headroom only; no VOUT figure
  depends on it, but with the pass stage's own 0.57 mV it is over the 2 mV that the pass
  stage's estimate (section 11) kept to. A wider strap is left for a later revision.

**Failures on the way.**
- *The trim bench without the PG buffer.* Its first cell list named only ldo_top, so the
  netlist that signoff gave lacked sky130_fd_sc_hd__buf_1, which the bench's load on PG
  needs, and the run failed. Fix: the bench lists both cells.
- *The search's figures lost.* The judge's `tran` makes a new plot, and the search's code and
  trips read afterwards were not found. Fix: the search's plot is named and read back.
- *A figure read at the run's last point.* `meas ... at=` at the exact end of a transient
  found no point. Fix: each level is read 0.5 us before its 100 us mark.
- *The model's sources included twice.* The model's step deck included the trim lines' drive,
  which corner.spice already holds, and ngspice stopped on a second copy of the sources.
  Fix: corner.spice alone includes it.
- *A LEF check that knew five bits.* The pin check held SVF0 to SVF3; with the sixth bit the
  fine lines are SVF0 to SVF7. Fix: the check's pin list and known cases carry 41 pins, and a
  LEF with SVF0 to SVF3 alone is a failing case.
- *TV5 missing.* The macro benches that run the sequencer through d_cosim still passed it
  five TRIM_VOUT bits after the sixth was added. Fix: one more pin, tied low, in each.
- *A sign-off run on a half-written LEF.* A layout rebuild (`make trim-range` runs `make all`)
  while `signoff run signoff/ldo_top.toml` was reading the layout emptied the LEF under it.
  The run was stopped and started again on a quiet build folder.
- *An extra power-good fall in the test state.* With the model refitted on the whole
  extraction, the sequencer bench's test-state case counted three falls of PG where it wants
  two. Cause, in the model: while the clamps held the gates, the amplifier's currents into GP
  and GN still reached VOUT through the gate-drain coupling of the closed-form update, so a
  floating VOUT rose by about 45 mV in 4 us after EN_AMP; the case, which then forced VOUT
  only after the amplifier's 40 cycles, saw PG rise and fall on that drift. Fix: the model
  sends those currents into the clamps and sees each clamped gate as a fixed node; the case
  forces VOUT from before en rises, as a tester's force is connected first, at 0.90 V, which
  lies inside the hysteresis of both codes that it tries (UV +3 raises the undervoltage rise
  to about 0.867 V, OV -4 lowers the overvoltage fall to about 0.923 V). 116 of 116 checks
  pass.
- *A circuit fault that no longer applied.* The macro's configuration planted the core's FB
  and VREF pins swapped in ip/ldo_top.spice. Once the trim's select lines became ports of
  ldo_top (commit 6905621), the patch's context no longer matched, and with ldo_top's layout
  listed the benches simulate its extraction, so a swap in the netlist could not reach them
  at all. The CI run of commit 0788f08 met every row but stopped on that patch (faults 2 of
  3, the macro's configuration SIGNOFF FAIL). Fix: the swap is planted where the macro is now
  wired, in layout/ldo_top.tcl, whose channel wires land FB on the core's VREF pin and VREF on
  its FB pin; the fault rebuilds the layout, and row wakeup_pg fails on the whole extraction
  (`signoff sim signoff/ldo.toml wakeup --corner tt` on a patched copy: power-good never
  rises into either load, VOUT ends at 0 V and at 1.8 V). The patched layout matches, in
  `signoff run signoff/ldo_top.toml --only lvs`, a copy of ip/ldo_top.spice with the core's
  FB and VREF swapped, so the patch makes that swap and no other connection. In the CI run
  of commit 5c2033c the macro's configuration caught its three faults.
- *The LEF's pins were whole wires.* Magic wrote each pin as all of its net's metal on the
  pin's layer, so IBIAS, EN_PASS and PG reached 145 to 180 um into the macro. Fix: `lef write
  -hide -pinonly`: each pin is its label's box at the edge, and the rest is obstruction.

**Time step of the load step (checked, not changed).** The load-step deck holds a 2 ns step.
Run again in signoff's own start-up mode (ngspice's hsa compatibility) with smaller steps,
the source step at ff_hot came out 177.30 mV at 2 ns, 177.69 mV at 1 ns and 177.78 mV at
0.5 ns; at tt with TRIM_VOUT +31 154.18, 154.42 and 154.44 mV. So the 2 ns figures read up
to 0.5 mV low; the source step stays under the 180 mV margin row with that added (177.8 mV
at ff_hot). The sink steps were not checked this way. A deck with
reltol 1e-5 and steps up to 20 ns ran three times faster but read 0.9 mV low at tt, +31,
and was not kept. (A first round of these checks ran ngspice without the hsa mode that
signoff sets, and its figures, 2.5 mV higher, were discarded.)

**Wake-up overshoot (noticed, not changed).** With 10 mA sourced into 90 ohm to VSS at
ff_hot_low, the wakeup bench's VOUT reaches 1.017 V 2.5 us after release and falls back under
0.95 V 1.2 us later, before power-good is first counted (40 cycles after release): the soft
start shapes the reference, but the loop's slew into the load lags it, and VOUT overshoots
when it catches up. No row of the specification bounds the wake-up overshoot; the
terminations see it for about a microsecond. It is recorded for later work.
