Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the requirements
and the plan alone. They checked headroom, range and sequencing at the worst corner by arithmetic and by reading
the kit's model files, recomputed the budgets and the ideal levels of the test conditions, and reported only
faults that they could show with a failing case. A second reading of the plan and the specification added
cases R1 to R3. The table gives each case, its severity, the fix, and the test or run that covers it. "Now"
means the check exists in this tree and runs in CI. Every part that a check needs is built.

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
     - Now: power_down at ff_hot with clock_gate in place and the controller's routed cells at transistor
       level in that bench.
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
       to 30 ps. The data-to-LO phase sweep is the make target phase_sweep (``doc/phase_sweep.md``).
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
     - Replaced by C3 below: the switch transition now follows a ck2 edge through a CML retimer, and the
       rows switch_delay_window and retimer_slack take the place of lo8_delay_window.
   * - R2
     - The divider starts while the LO buffer and its bias are still settling after a pd release, so it
       can miss or add LO edges, and lo8 keeps a wrong phase for the whole burst.
     - serious
     - run_enable rises two cycles before the wake-up counter expires, so the divider starts from a settled
       LO. The divide-by-2 can still start in either phase, so the latches capture on the falling lo8 edge,
       where both phases fall inside the capture window, and the wakeup bench checks the capture phase.
     - Replaced by C4, C5 and P2 below: capture slack in every divider start case takes the place of
       capture_phase.
   * - R3
     - The wake-up figure took its settled level from the end of its own record, so a slow bias tail
       could pass a circuit that settles too late.
     - serious
     - The settled level comes from a steady run of the same short tone at the same corner, started from
       settled bias, and the bench fails when the last window is more than 0.5 dB from it.
     - Now: ``measure/wakeup.py``, with a test on a slow exponential envelope.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and run again outside CI, including a sweep of the data-to-LO
phase at tt and a tone that the project does not hold. Each case below is fixed in this tree and shown by the
row or test named beside it. Figures for each row are in the README and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The mid-code hold never acted in the wakeup run: the deck started with pd high at the operating
       point, the cosimulated controller saw no rising pd, and its synchroniser stayed unknown.
     - fatal
     - The hold is set by the pd level. The wakeup deck enters power-down from run, so pd rises after time
       zero. The controller bench starts with pd high and rst_n low from time zero. The input bridge of the
       cosimulated controller has one threshold, because two let Icarus count some clock edges twice.
     - Controller bench case (controller_bench), row hold_length.
   * - C2
     - The latches kept the last code through power-down, so a burst started with the previous burst's
       full-scale code and an LO line near -2 dBm for about 26 ns.
     - serious
     - The retiming latches are preset to code 32 while pd is high, and the retimers follow on ck2 from the
       release.
     - Row hold_lo_level, from a wakeup run that enters power-down from a full-scale code.
   * - C3
     - The data-to-LO phase moved the tone's LO line from -41 to -69 dBc at tt, and the CMOS delay spread
       put ss_hot at -36 dBc.
     - serious
     - A CML retimer per cell on ck2 places the switch transition at one LO phase at every corner. Open: its
       outputs cross near their midpoint, so the pair is briefly both under its current at every corner.
     - Rows tone_lo_line, switch_margin, switch_delay_window, switch_source_dip (open).
   * - C4
     - The controller-to-latch handover was 50 ps from failing at tt, because the cosimulation's default
       output delay of 1 ns stood in for a flip-flop.
     - serious
     - The cosimulated controller's outputs change after the kit flip-flop's clk-to-output delay at each
       corner, and the capture sits in the middle of the valid data. The retimer's own handover on ck2 holds
       100 ps at the four corners since the divide-by-4 drives lo8 through a slow inverter pair, and is open
       at two crossings.
     - Rows capture_slack, retimer_slack; crossed_retimer_slack (open).
   * - C5
     - The divide-by-2 starts in either of two states, which moved the capture by 410 ps between runs.
     - serious
     - The capture slack must hold in both states, which the lo_divider bench sets by .ic.
     - Row capture_slack.
   * - C6
     - The lo_buffer and lo_divider benches loaded their outputs lighter than the circuit does.
     - serious
     - Each block bench loads its block with the next block or its exact gate area (176 um of quad gate per
       LO phase, the retimers on ck2, the data switch gates on each retimer).
     - Rows lo_edge, lo_amplitude, retimer_slack.
   * - C7
     - The LO amplitude at the quad gates followed the rppd corner and fell to 0.24 V per side at ff_hot.
     - serious
     - The LO buffer's tail current tracks its rppd loads.
     - Row lo_amplitude.
   * - C8
     - sb1 missed at ss_hot (-10.70 dBm): vcas stayed 60 to 90 mV short at the ss corners, and the wide hv
       cascodes with the output bus made a pole near 5.5 GHz.
     - serious
     - vcas comes from a stack run at twice the current, and vlo_cm falls at ff_hot, so the need and the
       supply meet at every corner. The cascodes keep their 120 um per side, because narrower ones widen the
       quad drain's swing past what ff_hot allows.
     - Rows sideband (ss_hot), vcas_margin, quad_drain.
   * - C9
     - Wake-up was set by the AC-coupled quad-gate bias, which took 95 ns to settle at tt and 119 ns at ss_hot
       and was not in bias_settling.
     - serious
     - bias_settling includes the quad-gate bias. A pMOS switch across each gate resistor ties the quad
       gates to vlo_cm for about 20 ns after the release, and the vlo_cm follower runs at four times its
       current, so every bias settles in 25 to 40 ns. The wake-up then rests on the 16-cycle hold.
     - Rows bias_settling, wakeup, wakeup_fast (stretch).
   * - C10
     - CI took 16,952 CPU-s, which a 2-core machine can't finish in CI's 120 minutes.
     - fatal
     - 5-sample lead-ins, a testbench LO without breakpoints and a 15 ps step limit, each checked against
       the first cut's tone (kept as ``make reference``), a shorter wakeup release run, block benches of at
       most 60 s a corner, and a CPU budget of 10,000 CPU-s read from the CI run.
     - The 'all' row of the CI run's runtimes table (``doc/runtimes.md``).
   * - C11
     - power_down_current stood in the pending list although it was met.
     - minor
     - The row is off the list. The controller's routed cells now run at transistor level in that bench.
     - Row power_down_current at ff_hot.
   * - C12
     - Ccs of a weight-8 cell was 49 fF against the 45 fF budget.
     - minor
     - Switches a fifth narrower and a bleed unit of half the area (same W/L). The schematic meets the budget;
       the extracted array does not, because the drawn devices add coupling between their contact strips.
     - Rows ccs_budget (schematic, met) and ccs_extracted (extracted, ``signoff/mixing_array.toml``, open).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The CPU table priced the whole circuit at a third of its logged rate and came to about 23,000 CPU-s.
     - fatal
     - The budget is spent in simulated time: short lead-ins, a shorter wakeup release run, block benches of
       at most 60 s.
     - The 'all' row of the CI run's runtimes table.
   * - P2
     - With lo_divider running through a reset, lo8 could start at any of eight LO positions against clk,
       and some corner always put the capture inside its failing band.
     - serious
     - lo8 is held in the divide-by-4's reset state until run_enable, which a clk flop raises, and the
       capture slack holds in every start case.
     - Row capture_slack over the lo_divider bench's start cases.
   * - P3
     - vcas could not reach what the cells need at vddo 2.25 V with a cascode Vgs of 1.15 to 1.2 V.
     - serious
     - The quad drain need and the cascode width are budgeted together.
     - Row vcas_margin at ss_cold and ss_hot.
   * - P4
     - lo8_delay_window and capture_phase could not be met once the retimer takes the switch timing.
     - minor
     - capture_slack replaces capture_phase, retimer_slack and switch_delay_window replace
       lo8_delay_window.
     - The project's rows in ``signoff/voutmixdac.toml``.

Findings while building the model
---------------------------------

The model was compared with the transistors before its rows were taken as met. Each finding below is a case where
the two disagreed, or where a planted fault did not behave as the plan expected.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With ideal cascodes the model's wanted sideband read 0.27 to 0.57 dB above the transistors on the tone,
       0.57 dB at ss_hot, beyond the 0.5 dB of model_agreement.
     - serious
     - The cascode source node of each side of each cell, with the cascode's law and the node's capacitance
       from the cell bench.
     - Row model_agreement at the four corners.
   * - M2
     - With each cell's own small-signal quad drain capacitance the binary cells lagged the thermometer cells by
       5.3 ps at every LO edge, and the model's IMD3 fell to -56.5 dBc, which the transistors do not show
       (every weight lags a running LO by 24.3 to 26.0 ps at tt).
     - serious
     - The weight-8 cell's capacitance, scaled by weight.
     - Rows imd3_model and model_agreement; the transient recorded in the design notes.
   * - M3
     - A tenth of the bleed was planned to be caught by imd3_model, but it moves the model's IMD3 by 0.1 dB and
       the tone's sb3 on transistors by 0.4 dB, because every transition of a cell leaves the same settling
       pulse.
     - minor
     - None in the design. The fault stays planted and is listed as not caught.
     - The faults check, and ``signoff/pending`` (voutmixdac:faults:bleed_tenth).

Findings with the routed controller
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The kit has no flip-flop with both an asynchronous set and an asynchronous clear, which the wake-up hold
       used, so synthesis left an unmapped latch.
     - serious
     - The hold is set by pd at once and cleared at a clk rise inside a reset with pd low.
     - The controller bench (reset cases) and the flow bench.
   * - F2
     - With the codes running in power-down, the routed controller's input buffers and open master latches drew
       7.9 uA at ff_hot, and power_down_current read 20.33 uA.
     - serious
     - The codes are gated with pd at the pins, ports get no buffers, and cells with an inverted input are not
       used.
     - Row power_down_current at ff_hot with the routed cells at transistor level.
   * - F3
     - The routed controller takes 0.85 ns from the clk pin to an output at the slow corner, where the
       cosimulation and the lo_divider bench assume 0.34 ns, so capture_slack's setup side is up to 0.5 ns
       generous.
     - minor
     - None yet; hold binds at every corner, and setup at ss_cold would keep about 0.3 ns.
     - ``signoff/pending`` (controller_timing_in_benches).

Review of the specification built
---------------------------------

The tree of the model, flow and datasheet was run again on a clean clone and read as netlists and waveforms, with
records that the project does not hold. The table holds the findings that this tree answers. The others, D3
(crossings), D4 and Q3 (the array's LO line and its row at -50 dBc), D5 (a planted fault that the model sees), D6
and Q1 (IMD3 over phases) and D7 (wired schematics), are taken up by later work and have no check of their own yet.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The whole-circuit records at ss_cold were taken while the LO amplitude at the quad gates still rose by
       4 % through the record (a time constant of about 26 ns), and the 5-sample lead-in had been compared with
       the long reference at tt only.
     - serious
     - The slow node was the gate of the quad-gate precharge switches, charged through an rhigh resistor whose
       time constant reached 57 ns at ss_cold. The hold now ends on an inverter threshold, from an rppd into
       the same capacitor, and the switches turn off within about a nanosecond. The operating point now
       converges at every corner. Open: at ss_cold the tone's sb3 is 1.69 dB from the reference, because the
       source gate bus still remembers the start over the first record sample.
     - Rows settled_tone, settled_high_tone, settled_feedthrough, settled_agreement and settled_wakeup (LO
       amplitude drift at most 0.5 %); ``make reference`` at the four corners (``doc/reference.md``);
       ``signoff/pending`` (reference_ss_cold).
   * - D2
     - Large code steps distort and the model did not see it. On a full-scale tone near 0.3 fs the circuit's
       own third-order product was -52 to -64 dBc, where the model gave -80 to -91 dBc, and vbsrc fell by 1.6
       to 3.4 mV per weight-8 cell that switched.
     - serious
     - ``measure/own.py`` subtracts the ideal 6-bit mixing DAC on the same codes, switched at the run's own
       data phase, after a fitted gain and delay. The tone prints its own product, and the high_tone bench runs
       the circuit and the model on the high tone. The model has the source-gate kick through vbsrc, the ck2
       load of switching retimers, and Ccs from the extracted array. In the circuit, vbsrc has about 97 pF of MOS decoupling in master_bias with a
       wake-up boost that keeps its settling inside 45 ns, and the binary source units are widened against their
       cells' larger commutation loss, which had left an error held for a whole sample on the image line. The
       own product is now -65.0 to -69.2 dBc on the tone and -65.2 to -70.2 dBc on the high tone. Open: the
       model reads the high tone's image line 3 to 16 dB above the circuit (``signoff/pending``,
       model_held_error).
     - Rows own_sb3_tone, own_sb3_high_tone, model_own_product; tests ``tests/test_own.py`` and
       ``tests/test_high_tone.py``.
   * - Q2
     - The CPU table priced a lead-in sample at 4.3 CPU-s where a whole-circuit run costs about 11 CPU-s a
       sample, and 30 minutes on 8 cores hold about 9,700 CPU-s, not 10,000.
     - serious
     - The slow node at ss_cold was mended in the circuit, so no lead-in grew. The high tone adds four
       whole-circuit runs.
     - The 'all' row of the CI run's runtimes table (``doc/runtimes.md``) and its wall time.
   * - Q4
     - On the high tone the third-order product's strong copy sits at fLO + fs - 3 fin, and an error held for
       a whole sample reads 14.6 dB lower at fLO + 3 fin.
     - serious
     - The own third-order product is the larger of the two lines, on both tones.
     - ``tests/test_own.py`` (a term held for a whole sample is found at the image line); rows own_sb3_tone
       and own_sb3_high_tone.
   * - Q5
     - An ideal whose codes change a quarter LO period from the circuit's reads -74 dBc on the tone and -77 dBc
       on the high tone with a perfect DAC, so near that floor the model's own-product row would test the
       reference.
     - serious
     - The ideal's data phase is the switch transition that the bench measures (the model's from its switch
       timing terms), and the row holds the circuit's own product less the larger of the model's and -73 dBc.
     - Row model_own_product; ``tests/test_own.py`` (the stated floor of an ideal a quarter period away).
   * - W1
     - Full scale was stated as 80 x iref at every corner, but the source mirror ratio follows its drain
       voltage and falls at slow corners.
     - minor
     - Both statements now say tt, and lower at the slow corners.
     - Sideband rows.
