Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the requirements
and the plan alone. They checked headroom, range and sequencing at the worst corner by arithmetic and by reading
the kit's model files, recomputed the budgets and the ideal levels of the test conditions, and reported only
faults that they could show with a failing case. A second reading of the plan and the specification added
cases R1 to R3. The table gives each case, its severity, the fix, and the test or run that covers it. "Now"
means the check exists in this tree and runs in CI; "later" means the part that it needs is not built yet,
and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Quad gates tied to vdd leave no headroom at ss_cold: a weight-8 quad inside the Ccs budget needs
       0.38 V of overdrive, Ccs drops to about 0.1 V, the source drain to 0.08 V, and sb1 falls to about
       -12 dBm.
     - fatal
     - Quad gates AC-coupled and biased at vlo_cm (about 1.35 V, ground-referenced from vddo), so Ccs sits
       near 0.65 V.
     - Now: tone at ss_cold (rows sideband and third_sideband) and its printed ``quad_drain_max_v``.
   * - 2
     - With the LO common mode at vdd - 0.2 V the CML tails sit at 0.04 to 0.09 V at ss_cold and lose
       their current, so the LO swing collapses.
     - fatal
     - LO input AC-coupled behind an on-chip 100 ohm termination, with the input pair biased for a tail
       Vds of at least 0.15 V.
     - Now: the lo_buffer block bench at ss_cold (swing, edge, tail Vds) and tone at ss_cold.
   * - 3
     - clk keeps toggling in power-down, so the controller's flops burn 94 to 210 uA at ff_hot, which a
       cosimulated controller would not show.
     - fatal
     - clock_gate stops clk while pd is high, the flops are held in reset, and ipd_ua counts the
       controller's cells at transistor level.
     - Now: power_down at ff_hot with clock_gate in place. Later: the controller's routed cells at
       transistor level in that bench (power_down_current stays pending until then).
   * - 4
     - vcas tied to vddo puts the lv quad drain at 1.5 V or more at ff_hot, and a vddo-referenced clamp
       would drive about 318 uA from vddo into vdd in power-down, which a signed sum of rail currents
       could cancel.
     - serious
     - vcas ground-referenced (hv pMOS source into an hv diode stack), switched off before it is clamped
       to vdd, and ipd_ua taken as the sum of the magnitudes of both rails.
     - Now: tone at ff_hot prints ``quad_drain_max_v``; power_down sums magnitudes.
   * - 5
     - pd as the only reset makes every whole-circuit run start with a 90 ns mid-code hold, which corrupts
       the tone, feedthrough and agreement records.
     - serious
     - An rst_n port: a reset with pd low leaves the controller in run, and the hold follows only a pd
       release.
     - Now: every whole-circuit bench but wakeup and power_down starts with rst_n low for two cycles and
       pd low; the controller's own bench checks both sequences.
   * - 6
     - The clk-to-switch path is CMOS and moves by about 380 ps over the corners while the LO path barely
       moves, so a transition placed mid half-period at tt lands within 8 ps of an LO crossing at ff_hot.
     - serious
     - The latches capture on lo8, divided from the buffered LO and started a fixed number of LO cycles
       after run_enable.
     - Now: tone prints ``switch_margin_ps`` at every corner, and the project's row switch_margin holds it
       to 30 ps. Later: a clk-to-LO phase sweep as a make target.
   * - 7
     - The CPU budget used too low a rate per simulated ns and aimed faults at whole-circuit rows, so CI
       would have taken twice its 30 minutes.
     - serious
     - Rate recomputed for about 520 devices, planted faults aimed at short rows, and the measured run
       times recorded.
     - Now: ``measure/runtimes.py`` tabulates every ngspice run of a sign-off run; the table of the last
       full run is in ``doc/runtimes.md``.
   * - 8
     - With 24 wake-up cycles the stretch wake-up row was out of reach whatever the circuit did, and a
       26.2 ns window grid quantised the figure.
     - minor
     - WAKE_CYCLES = 16, bias settling within 45 ns, DFT windows sliding by one sample period.
     - Now: wakeup at every corner slides its windows by one sample period.
   * - R1
     - lo8 still passes through a CMOS divide-by-4, a buffer and a latch, whose delay spread over the
       corners exceeds a half LO period, so some point inside the ranges switches on an LO crossing while
       the four corners look good, because the margin repeats every half period.
     - serious
     - Every CMOS stage of the divider runs at LO/2 or below, clocked by one converter output, and the
       absolute delay from the re-timing LO edge to the switch transition is measured. Not fixed: that delay
       is 0.7 to 1.1 ns with the kit's CMOS, and its spread over the corners is several times the 144 ps
       window.
     - Now: the lo_divider block bench prints ``lo8_delay_ps`` at every corner and the project's row
       lo8_delay_window holds it inside one window (open, in ``signoff/pending``); tone prints
       ``switch_delay_ps`` and ``switch_margin_ps``.
   * - R2
     - The divider starts while the LO buffer and its bias are still settling after a pd release, so it
       can miss or add LO edges, and lo8 keeps a wrong phase for the whole burst.
     - serious
     - run_enable rises two cycles before the wake-up counter expires, so the divider starts from a settled
       LO. The divide-by-2 can still start in either phase, so the latches capture on the falling lo8 edge,
       where both phases fall inside the capture window, and the wakeup bench checks the capture phase.
     - Now: wakeup prints ``capture_ns`` after the release and ``steady_capture_ns`` from a steady run,
       and the project's row capture_phase holds the first to 1.6 +/- 0.5 ns.
   * - R3
     - The wake-up figure took its settled level from the end of its own record, so a slow bias tail
       could pass a circuit that settles too late.
     - serious
     - The settled level comes from a steady run of the same short tone at the same corner, started from
       settled bias, and the bench fails when the last window is more than 0.5 dB from it.
     - Now: ``measure/wakeup.py``, with a test on a slow exponential envelope.
