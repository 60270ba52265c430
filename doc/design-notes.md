# Design notes

Each design failure met while building the macro, with its cause and its fix. Figures are
from `signoff sim` runs of one bench on the schematic without mismatch, unless said. Sections
1 to 6 cover the first cut; section 7 covers the work that brought every row to the four
corners (tt, ss_cold, ff_hot and ff_hot_low) and the crossings between them.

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
the amplifier through 350 kOhm into 2 pF, held at VSS until release: the peak is 99.1 to 99.4%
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
