.. ==========================================================================
.. design_review.rst   review findings of the plan and their status
.. ==========================================================================

=====================
dllx4 design review
=====================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through
it. The table below keeps each fault that was shown, its severity, the fix
taken and the bench that covers it. "Run" means the bench exists and was run
at the corner named; "pending" means the covering bench or part is not built,
and the reason stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - CI time did not close: a loop deck with every flip-flop is about 700
       devices and costs 40 to 60 CPU minutes a corner.
     - serious
     - The loop deck holds the analog loop only (no sampler or divider
       flip-flops, under 450 devices) and runs until settled plus 20 cycles.
     - loop bench, timed at ss over 10 ns: 11.9 s of CPU per simulated
       ns (design notes, 7.3); run.
   * - R2
     - Loop gain 2 to 6 times too high, bandwidth near or above 50 MHz.
     - serious
     - Icp and Cf sized from the measured line gain Kdl for K = 0.125 at
       1 GHz; VPRE at a fixed overdrive holds the Kdl spread.
     - tuning bench prints Kdl per band; run at tt, ss, ff. The loop run
       at tt shrinks its error by 0.87 a cycle near lock (K about 0.13).
       Model bench over fref and spread: pending. The pump's current
       moves -23 % and +37 % over corners against the 15 % planned.
   * - R3
     - Mixer weight error and crossing-detector offset missing from the
       random budget, spacing near 7 to 10 ps.
     - serious
     - Mixer weights from equal ideal resistors well above the drivers'
       on-resistance; crossing detected differentially.
     - phases bench (nominal); run at tt, ss, ff. With the plateau
       offset that the mixer needed, it follows the later input at 0.1 T
       and does not average; open, with the duty and spacing rows.
       phases_mc with mismatch: pending.
   * - R4
     - Duty budget had no margin (8 ps against 7.5 ps).
     - serious
     - Combiner set against reset 1 ps, buffer 0.5 ps, 1 ps margin.
     - phases bench prints combiner and buffer skews; run at tt, ss,
       ff. Combiner 1.28 ps at tt and 2.31 ps at ss, buffer 1.29 ps at ss:
       over their shares; open.
   * - R5
     - Band search read EARLY several edges late and always chose band 15.
     - serious
     - refsplit makes CAPTURE one REF edge after the step; the locksampler
       takes FB on that edge only and holds it.
     - tuning bench sweeps the line through d = T with refsplit and the
       locksampler; run at tt, ss, ff. EARLY is taken on the CAPTURE edge
       and held, but flips 44 to 62 ps before d = T; open (design notes,
       section 9). Logic-bench case: pending.
   * - R6
     - An odd harmonic lock (d = 3T) passed the false-lock guard after a
       stopped reference.
     - serious
     - Loss of lock restarts at preset and search; lock qualification adds
       the half-line step test.
     - Logic-bench cases and the 3T loop start: pending (logic not built).
   * - R7
     - Calibration that cannot succeed had no exit.
     - serious
     - Search tests band 0; no lock within 64 logic cycles counts as a
       failed attempt; three set CALFAIL.
     - Logic-bench cases at 0.6 and 1.5 GHz: pending (logic not built).
   * - R8
     - Self-test failed parts that meet every row.
     - serious
     - Injection of +-10 %; STPASS judges only the injected responses;
       comparator input devices split.
     - monitor bench at 47.5 % with +10 % and 52.5 % with -10 %; run at
       tt, ss, ff with no missed or false flag. monitor_mc: pending.
   * - R9
     - A band step could not be absorbed by the slow half-window.
     - serious
     - Each band's slow half-window reaches 10 % beyond the next band's
       VPRE delay; step launch matched within 10 ps.
     - tuning bench prints the slow-half reach per band (least 2.3, at
       ss); run at tt, ss, ff. The launch at refsplit's pins is within
       1.1 ps (timing bench), but a step into a flushed line arrives 15 to
       45 ps late (tuning bench), so the loop must absorb about 65 ps
       more than assumed; open.
   * - M1
     - The false-lock guard demanded exactly 16 FBDIV edges and restarted
       good locks.
     - minor
     - Accept 15 to 17.
     - Logic-bench case with a randomly resolving synchroniser: pending.
   * - S1
     - The half-line test captured A4, whose edge lies exactly on the
       CAPTURE edge at a 2T harmonic lock, so launch mismatch and setup
       decide HALFEARLY and LOCKED can be set with no output clock.
     - serious
     - The locksampler captures A6, which lands at 0.75T in lock, 1.5T at
       2T and 2.25T at 3T, so every case keeps 0.25T of margin.
     - timing bench with source-made taps at d = T and d = 2T, run at
       tt, ss, ff; tuning bench reads HALFEARLY = 1 at d = T on the real
       line, run at tt, ss, ff. Logic-bench case: pending.
   * - S2
     - Splitting every current-setting device for matching would take the
       loop deck past 450 devices and the mismatch benches past the CPU
       budget.
     - serious
     - Nominal netlists hold each current-setting group as one device of
       the same total fins (the monitor's small input pairs aside). Splits
       are drawn only in the mismatch benches, which run the worst
       frequency and duty cases and are budgeted from their real device
       count.
     - loop deck of 438 transistors (442 with the buffered detector) at
       11.9 s of CPU per simulated ns at
       ss; run. phases_mc: pending. The starving devices are estimated at
       ten times the line's mismatch share, which needs a change of the
       plan before phases_mc.
