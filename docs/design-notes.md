# Design notes

Each design failure met while building the first cut, with its cause and its fix. Figures
are from `signoff sim` runs of one bench at one corner on the schematic, unless said.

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
ff_hot, under the 60 uA bound). Left as it is in the first cut; a level shift that keeps
the replica's drain at VOUT over the whole supply range is later work.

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

## 6. Benches

**A failed measure in a loop.** The checkpoint measure runs `meas` in a loop, where a failed
measure would keep the last checkpoint's value. Fix: each checkpoint's time and value are
reset to values that fail before each `meas`.

**A window past the run.** ngspice averages over the part of a window that exists. Fix: the
measures that take a window from a vector stop with an error when the window ends after the
run.
