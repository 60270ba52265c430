=============================
Design review: second round
=============================

A second reading of the plan and the specification gave three cases, each worked through
the sequencer or the power-good block without simulation. Each was then run on the
design as built. The first round's findings and their closure are kept in the review
table of the design documentation (section "Review findings").

.. list-table:: The second round's cases
   :header-rows: 1

   * - Case
     - Severity
     - Fix as built
     - Test or run that covers it
   * - A low pulse on en of 50 ns between two clock edges in READY clears en_pass and
       ready at once, but a plain two-flop synchroniser never samples it: the state stays
       READY and the next clock asserts en_pass and ready with the rail collapsed.
     - Serious: ready high with no output, wake-up order broken.
     - The en synchroniser's flops are cleared asynchronously while en is low, so any
       low pulse reaches the state machine for at least one clock. The phase registers
       are reset by the synchronised en, and a new wake-up waits until en_amp and
       en_bias are both low, so power-down always completes to OFF first.
     - The sequencer's own test (50 ns pulse case), gated as the row
       sequencer_rtl_cases.
   * - With balanced terminations VOUT sits near 0.9 V before release, so power-good is
       already high when RELEASE starts and ready follows one clock after en_pass while
       the gates still slew from their clamps.
     - Serious: ready high before the pass devices conduct.
     - In RELEASE the synchronised power-good is ignored for 40 cycles after en_pass
       rises, then must be high on four consecutive clocks.
     - The sequencer's own test (power-good high on entering RELEASE: ready comes 44
       clocks after en_pass), gated as sequencer_rtl_cases; on transistors, the
       wakeup_balanced bench (90 ohm to 1.8 V and to ground, power-good high 3.4 us
       before release, a 10 mA load from 0.1 us after ready), gated as the rows
       ready_step_deviation and ready_step_settling at every corner.
   * - No bench checks the power-good window: a comparator stuck at good, or an
       overvoltage trip at 125%, passes every row and reports a good rail at 1.1 V.
     - Serious: a wrong power-good escapes sign-off.
     - A gated bench forces VOUT slowly through both limits on the macro's own divider,
       with mismatch, and checks the four trip points, both hystereses, PG low at 0.80 V
       and 1.00 V, and clean edges. The taps were moved to 93.3% and 106.5% after the
       first run put a mismatch sample at 108.1%.
     - The pgwin bench and its eight rows, 30 mismatch samples at every corner.
