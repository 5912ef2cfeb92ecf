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
       ns in revision 1 (design notes, 7.3), 10.8 s at a 2 ps step and
       about 4.7 s at the 5 ps step kept in revision 2 (13.1); run.
   * - R2
     - Loop gain 2 to 6 times too high, bandwidth near or above 50 MHz.
     - serious
     - Icp and Cf sized from the measured line gain Kdl for K = 0.125 at
       1 GHz; VPRE at a fixed overdrive holds the Kdl spread.
     - tuning bench prints Kdl per band and at each lock point; model
       bench over 0.75 to 1.0 GHz with the pump currents and lock points
       at both ends of their spread (rows bandwidth_low and
       bandwidth_high); run at tt, ss, ff. The pump current is now half of
       the line's starving-current copy (revision 2, finding D6).
   * - R3
     - Mixer weight error and crossing-detector offset missing from the
       random budget, spacing near 7 to 10 ps.
     - serious
     - Mixer weights from equal ideal resistors well above the drivers'
       on-resistance; crossing detected differentially.
     - phases bench (nominal); run at tt, ss, ff. Revision 2 replaced
       the mixer (finding D3). Mixer sensitivity estimated at 2.9 to 4.1
       ps per phase unsplit (design notes, 11.3); phases_mc with mismatch:
       pending.
   * - R4
     - Duty budget had no margin (8 ps against 7.5 ps).
     - serious
     - Combiner set against reset 1 ps, buffer 0.5 ps, 1 ps margin.
     - phases bench prints combiner and buffer skews (rows
       combiner_skew and buffer_skew); run at tt, ss, ff, within 0.68 and
       0.44 ps.
   * - R5
     - Band search read EARLY several edges late and always chose band 15.
     - serious
     - refsplit makes CAPTURE one REF edge after the step; the locksampler
       takes FB on that edge only and holds it.
     - tuning bench sweeps the line through d = T with refsplit, the
       capture path and the locksampler (row early_flip); run at tt, ss,
       ff. The logic bench's cold starts check every trial band against
       a search on the model's own trial results; a case with a
       free-running EARLY is not built. ``make loop-logic`` (analog top
       with the logic through d_cosim, tt) found that CAPTURE still fell
       on every REF edge while the step held the line input high, so the
       sampler kept a late sample and the search walked to band 15; refsplit
       now captures once a launch, and the run locks at band 3 (design
       notes, 24.1 and 24.3); run at tt.
   * - R6
     - An odd harmonic lock (d = 3T) passed the false-lock guard after a
       stopped reference.
     - serious
     - Loss of lock restarts at preset and search; lock qualification adds
       the half-line step test.
     - Logic-bench cases harmonic_2t, slip_2t and reference_stop; run.
       harmonic_3t is a listed miss (design notes, 15.4). The 3T loop
       start on transistors is not built.
   * - R7
     - Calibration that cannot succeed had no exit.
     - serious
     - Search tests band 0; no lock within 64 logic cycles counts as a
       failed attempt; three set CALFAIL.
     - Logic-bench cases calfail_1500_ss (CALFAIL after three closings)
       and calfail_recover; run. calfail_600, calfail_600_ff and
       calfail_1500 lock because the line reaches those references and
       are listed misses (design notes, 15.5).
   * - R8
     - Self-test failed parts that meet every row.
     - serious
     - Injection of +-10 %; STPASS judges only the injected responses;
       comparator input devices split.
     - monitor bench at 47.5 % with +10 % and 52.5 % with -10 %; run at
       tt, ss, ff with no missed or false flag. Logic-bench cases
       selftest_duty_plus and selftest_duty_minus (2.5 % output error,
       STPASS set); run. monitor_mc: pending.
   * - R9
     - A band step could not be absorbed by the slow half-window.
     - serious
     - Each band's slow half-window reaches 10 % beyond the next band's
       VPRE delay; step launch matched within 10 ps.
     - tuning bench prints the slow-half reach per band (row
       band_reach, least 1.103 at ff) and the capture path's offset from
       REFB + T (row capture_match, within 2.6 ps); run at tt, ss, ff.
   * - M1
     - The false-lock guard demanded exactly 16 FBDIV edges and restarted
       good locks.
     - minor
     - Accept 15 to 17.
     - Logic-bench case sync_random, 100 windows with no FALSELOCK and
       2T still flagged; run.
   * - S1
     - The half-line test captured A4, whose edge lies exactly on the
       CAPTURE edge at a 2T harmonic lock, so launch mismatch and setup
       decide HALFEARLY and LOCKED can be set with no output clock.
     - serious
     - The locksampler captures A6, which lands at 0.75T in lock, 1.5T at
       2T and 2.25T at 3T, so every case keeps 0.25T of margin.
     - tuning bench reads HALFEARLY = 1 at d = T on the real line (row
       halfearly_at_lock), run at tt, ss, ff; logic-bench case
       harmonic_2t, run.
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
     - loop deck of 464 transistors in revision 2 (row loop_devices,
       at most 500); run. With the top's loads and the symmetric detector
       of section 3 it holds 515 and the row stands in the pending list
       (design notes, 28.8). phases_mc: pending. With the lightly starved
       line of revision 2 the starving devices need about 5 to 10 splits
       and the mixers' input devices about 36 (estimates, design notes
       10 and 11.3).

2. Review of the first loop
===========================

The first transistor loop was read against the plan, and the findings below
changed the plan into its revision 2. D1 to D8 came from the first loop's
waveforms and block sweeps, D9 to D11 hold the loop to the specification, E1
to E4 are faults found in revision 2 itself, and V1 to V5 concern the
verification plan. Figures name their bench and come from schematic
transistors unless the model is named; "run" and "pending" are used as in
section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Stage 1, driven by refsplit's sharp edge, ran 40 ps fast; stage 8,
       which also drove the detector and sampler, ran 8 ps slow.
     - serious
     - A starved stage 0 ahead of the locked span; every tap drives the
       next stage, one mixer input and one tap buffer.
     - phases prints every stage's delay at both frequencies; run at tt,
       ss, ff. Largest deviation from T/8: stage 1, 3.3 to 6.0 ps slow.
   * - D2
     - The detector and sampler compared a 2 ps REFT edge with a 140 ps FB
       edge; the INWIN window missed a settled loop at ff.
     - serious
     - Detector and sampler take A0 and A8 through identical tap buffers;
       benches drive blocks from starved stages.
     - timing: window 15.1, 21.1 and 11.9 ps wide, holding zero, at tt,
       ss, ff; run. Loop at 0.75 GHz (make loop-slow); run at tt.
   * - D3
     - The mixer selected the later input, so the duty correction did not
       act.
     - serious
     - A mixer whose inputs' own starved ramps do the summing; gain 0.5
       +-0.1.
     - phases prints each mixer's gain; worst deviation 0.014 to 0.017
       at tt, ss, ff (row mixer_gain); run.
   * - D4
     - Fall-launched stage delays followed the reference duty, moving Y5
       to Y8 by 20 to 30 ps.
     - serious
     - Shared starving devices for both rails, bottom-plate bands, df - dr
       budget of 0.3 ps a stage.
     - phases prints df - dr per stage (row stage_df_dr); run. Missed:
       4.3 to 8.1 ps worst stage, a rail still in its edge when the next
       one starts (design notes, 10.6); three attempts recorded, open.
       6-fin keepers cut stages 2 to 8 to a quarter in a whole run, but
       narrowed the bands and were taken out (design notes, 10.12).
   * - D5
     - The line was heavily starved (gm/I of 6 to 7 /V at VPRE).
     - serious
     - Lightly starved line, range from the bands.
     - tuning prints Kdl/T per band and at each lock point (rows
       lock_gain_750 and lock_gain_1000, at most 3 /V); run at tt, ss,
       ff.
   * - D6
     - A resistor-set pump current put K at 0.06 at ss, under 10 MHz.
     - serious
     - Pump current half of replicabias's copy of the starving current.
     - model bandwidth rows at tt, ss, ff; run. The re-centred bands of
       design notes 10.11 were needed as well.
   * - D7
     - The static phase error at ss was the tail of the settling.
     - serious
     - The loop runs until the fitted tail moves the 20-cycle mean by
       less than 0.25 ps and fails otherwise.
     - loop prints its cycle count, tail and drift (rows loop_tail and
       loop_drift); run at tt, ss, ff.
   * - D8
     - The monitor's comparator offset was about 1 % of duty.
     - serious
     - Split inputs and degenerated loads; every comparator input, load
       and gain device at 4 fins, drawn as four instances; chopping not
       attempted.
     - monitor_mc over 16 seeds at tt: offset sigma 0.277 % of duty
       (rows monitor_offset and monitor_mc_offset_sigma), flags and
       self-test held on every seed; run (design notes 16.4).
   * - D9
     - The detector was a dynamic flip-flop, not the specified NAND PFD.
     - serious
     - Nine-gate NAND detector with a delayed reset path and an arm
       flip-flop.
     - pump bench (rows pump_match and pump_balance) and loop; run at
       tt, ss, ff.
   * - D10
     - No device carried junction areas.
     - serious
     - The nfet and pfet symbols write ASEJ, ADEJ, PSEJ and PDEJ from
       nfin: area nfin x 27 nm x 34 nm (fin pitch times the 54 nm
       contacted gate pitch less the 20 nm gate), perimeter nfin x 27 nm
       + 2 x 34 nm.
     - every bench since; run.
   * - D11
     - The nets of the SPICE levels carried no wire load.
     - serious
     - Every net of delayline, capturepath, mixbank, dllx4_core and
       dllx4_analog carries 0.15 fF times wire times cscale.
     - every bench since; the doubled-wire configuration
       dllx4_wire2x; run at tt, ss, ff.
   * - E1
     - With stage 0 the band search decided d0 + d(A0 to A8) < T.
     - serious
     - CAPTURE passes a copy of stage 0 with A0's load and a tap buffer.
     - tuning's band-search check (rows early_flip and capture_match):
       EARLY flips -2.9, -4.1 and -3.3 ps from d = T at tt, ss, ff, each
       bracketed within 2 ps (design notes, 12.11); run.
   * - E2
     - The systematic spacing items exceed their 1 ps.
     - serious
     - Systematic 2.4 ps, random 1.0 ps per interval.
     - phases at tt, ss, ff; run. The wrap interval is set by df - dr
       (D4), not by the static error; open with tap_spacing.
   * - E3
     - The line's random share left nothing for stage-delay errors.
     - serious
     - About 20 split instances of every current-setting and switching
       device in the mismatch deck.
     - phases_mc at tt with 4 seeds, interval sigmas printed; run. The
       cells' fins cap the split at 2 to 6 instances, the pooled
       interval sigma is 6.8 ps, and about 110 instances a device would
       be needed. Cells scaled by eight in a copy gave 2.3 ps, but the
       nominal df - dr binds the rows; open with the mismatch rows
       (design notes 21.5).
   * - E4
     - CI did not fit 30 minutes.
     - serious
     - Per-bench budgets within 200 CPU minutes; tuning on one stage;
       the monitor's filter started at its final level.
     - CPU time of each bench recorded from the clean-clone run (design
       notes, section 17); run, both configurations.
   * - V1
     - A loop cut short reads the decaying tail as static error.
     - serious
     - Cycle count from the model's K; fails when the fitted tail moves
       the mean by 0.25 ps or more.
     - loop at tt, ss, ff (row loop_tail); run.
   * - V2
     - Duty under mismatch was judged at 0.75 GHz only.
     - serious
     - phases_mc at both frequencies.
     - phases_mc at 0.75 and 1.0 GHz, duty judged at 1.0 GHz; run.
   * - V3
     - Four seeds give a weak worst case.
     - serious
     - Pooled sigma rows of nominal plus 2.5 sigma.
     - rows duty_cycle_mismatch_pooled and tap_spacing_mismatch_pooled
       from phases_mc; run, both missed (design notes 21).
   * - V4
     - Block benches locked at exactly T never see the loop's static
       error.
     - serious
     - phases judged with the span at T - 5 ps and T + 5 ps; the loop
       prints duty and spacing of its last 20 cycles.
     - phases and loop (rows loop_duty and loop_spacing); run at tt, ss,
       ff.
   * - V5
     - Four margins never get a doubled-wire figure.
     - serious
     - A recorded make target with doubled wire loads.
     - make wire2x-long: loop at tt, ss, ff, phases_mc and monitor_mc at
       tt, and ripple at tt (25.50 ps against 25.04 ps with single
       loads); run (design notes 19).

3. Review of the third landing and revision 3
=============================================

The netlists, decks and waveforms of the third landing were read against the
plan, and a second reading worked revision 3 of the line through operating
points and small-signal runs. G1 to G13 came from the first reading and H1 to
H4 from the second, and H5 from a power-up run of the analog top. G1, G2, G4
to G7, G9 and G11 were repaired with the loop path; G3, G8, G10, G12, G13 and
H1 to H4 with revision 3 of the line, which is built and run; the rows it
leaves missed stand in ``signoff/pending``. "Run" and "pending" are used as in
section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - The loop and pump decks loaded the detector's inputs unlike the
       top: 8 fins of gate on REFB and 4 on FBB where the top carries 12
       and 16, and no next stage on CK4B, REFT and CAPRAW.
     - serious
     - Copies of the sampler's, divider's, capture path's and second
       buffer's input transistors on those nets, checked against the
       cells' netlists before each run (design notes, 26.1).
     - loop and pump at tt, ss and ff; run. On the copies alone (commit
       2521a25) static_phase_error read 1.47, 0.03 and 0.97 ps and
       model_agreement 11.3, 5.6 and 11.2 % (1.94, 0.88, 1.28 ps and
       10.3, 4.2, 8.6 % before), and the loads moved pump_balance by
       -0.86 to -1.00 ps (design notes, 26.5), which the equal loads of
       G4 took back.
   * - G2
     - VPRE came from a 75 and 65 kOhm divider with no decoupling, so a
       preset from a far VCTRL moved VPRE itself and left VCTRL 26 to
       82 mV from it at the first band trial (+38.5 and -25.2 mV at tt
       from 0.6 and 0.1 V).
     - serious
     - A stiffer divider, 22.5 and 19.5 kOhm at the same ratio (16.7 uA
       at tt), after a unity-gain buffer met the row but added about
       19 mV sigma of offset (estimate); decoupling was rejected on
       arithmetic (2.5 pF takes about 240 ns); PRESET held seven logic
       cycles; the model's preset settling taken from the runs; six
       restarts from 0.1 and 0.6 V in the logic bench (design notes, 27).
     - pump bench, row preset_settled, at tt, ss and ff; run: 0.013,
       0.48 and 0.001 mV against 2 mV, and 0.26 mV at tt with passives
       at 1.2; logic bench restarts; run.
   * - G3
     - LINC is refsplit's launch gate and LINT is LINC through one more
       inverter, 6 to 11 ps of skew against the plan's 3 ps, so stage 1
       keeps a static df - dr of -3, -5 and -2 ps at tt, ss and ff. The
       cell's size comments differed from its devices.
     - serious
     - LINT and LINC from two launch gates of the same kind, each
       followed by one inverter, from a clock pair split at REF's taper;
       every line-path device at scale 42 as one-fin instances (design
       notes, 34).
     - phases: stage 1's df - dr at 50 % duty within 0.3 ps; run, missed.
       The line inputs' skew reads -0.27, +0.40 and -0.72 ps at tt, ss
       and ff (hand deck, 939623b), but stage 1 keeps a skew that stage 0
       leaves between its rails behind the sharp edges, which grows with
       the band (design notes, 34.5 and 39.5); stage_df_dr stands in
       ``signoff/pending``.
   * - G4
     - The detector's input buffers differed (3 fins on REFB, 2 on FBB),
       its up/down skew was recorded only in the notes, and pump_balance
       missed at ff (1.33 ps).
     - serious
     - Two identical halves with 2-fin inputs and copies of the arm
       flip-flop's clock gates on FBB; five stages from each input to
       its switch drive; the lock sampler carries dummy gates on REFB
       equal to those on FBB, so both inputs carry the same load (design
       notes, 28 and 28.7).
     - pump bench at tt, ss and ff, rows pump_balance (0.47, 0.92 and
       0.30 ps) and pump_skew, new (0.70, 0.95 and 0.45 ps against 1 ps);
       run. The switch drives differ in one stage kind (an inverter
       against a pass gate), because the two switches take opposite
       levels.
   * - G5
     - Wire loads were counted two and three times on the line's ports,
       so the loop deck's taps carried 0.30 fF against 0.15 fF in the
       tuning, phases and model decks, while some nets carried none and
       the pump deck left the filter's VPRE floating.
     - serious
     - One rule: a port is loaded at the level above, never inside; the
       filter's VPRE on the bias's in the pump deck (design notes, 26.2
       to 26.4).
     - a test that flattens all 24 bench decks with their cells and
       fails on a net with no wire capacitor or more than one, and on a
       subcircuit that loads its own port; run in pytest.
   * - G6
     - monitor_mc decided every seed's offset from an operating point
       whose CLKOUTB was a behavioural source standing in for the second
       output buffer.
     - serious
     - The DC sweep is kept as a search only; each comparator's trip on
       each seed is bracketed by two transient runs with both output
       buffers, and every seed's flags come from such runs (design
       notes, 29).
     - monitor_mc at tt over 16 seeds; run. Offset sigma 0.2770 %
       against 0.2772 % from the search, no seed's flags changed.
   * - G7
     - The pump's switch pairs broke before they made at the end of every
       pulse, so the source and sink drains slewed toward the rails
       (212 and 198 mV at tt), against the cell's comment.
     - minor
     - Each pair's drives come from one output stage of the detector
       with an inverter against a pass gate, so they make before they
       break at both ends of the pulse (design notes, 28).
     - pump bench: overlaps at VDD/2 at both ends and the charge at zero
       offset (+0.0009, -0.0031 and +0.0071 fC on the detector before
       equal loads) at tt, ss and ff; run.
   * - G8
     - The phase mixer's comment asks for 36 instances of each input
       device; the cell draws none and the mismatch bench credits 3 and 2.
     - serious
     - Every scaled device is drawn as 42 times its fins one-fin
       instances; the build merges each group into one device for the
       decks (design notes, 37.2).
     - tests/test_instance_credit.py against the drawn and merged
       netlists; run in pytest. The phases chain holds 434 merged devices
       for 39547 drawn instances. ``make phases-mc-long`` compares a
       fixture with two stages and two mixers split against the merged
       deck: the Y1 to Y2 residuals differ by 1.73 ps (design notes,
       36.9), not explained; run.
   * - G9
     - Pending reasons quoted figures that no document held.
     - minor
     - Every figure of the pending list stands in the design notes with
       its run; the 6-fin keepers' stage_df_dr was run again on their
       cells (design notes, 10.12).
     - reading the pending list against the design notes; run.
   * - G10
     - refsplit passes CAPT through a PMOS-only device, so its low stops
       near the PMOS threshold and the next pull-down sits partly on;
       REFC is driven and used nowhere.
     - minor
     - CAPT and CAPC from capture gates that copy the launch gates, a
       transmission gate in place of the PMOS-only device, REFC and its
       devices removed (design notes, 34).
     - tuning at tt, ss and ff: early_flip 0.85, 0.48 and -2.02 ps,
       capture_match -4.06, -5.26 and -3.72 ps in the clean-clone run of
       01c377f; run.
   * - G11
     - The logic bench's model locked at a 0.3 GHz reference with band
       15, OUTRANGE and LOCKED set, because its VCTRL could leave the
       pump's compliance.
     - serious
     - The model's pump never drives VCTRL past the window of the pump
       bench; a lock after a search that set OUTRANGE is a failed
       attempt; calibration-failure cases beyond the reach that the
       model prints at each corner (design notes, 30).
     - logic bench; run. Cases at 0.25 and 2.5 GHz (tt), 0.14 and 1.6
       GHz (ss) and 0.45 and 4.0 GHz (ff) end in CALFAIL with LOCKED
       low; the cases at 0.6 and 1.5 GHz (tt) lie within the reach and
       stay listed misses.
   * - G12
     - Revision 2's line reads df - dr of 4.3 to 8.1 ps a stage against
       0.3 ps, and a pooled interval sigma of 6.81 ps against 1.0 ps
       (duty_cycle, tap_spacing, stage_df_dr and the mismatch rows).
     - serious
     - Regenerating keepers of 6 fins a unit, scale 42, symmetric
       refsplit, neutralizers of the edges' kicks on the bias nets, a
       band set widened for 0.75 GHz at ff (design notes, 33 to 40).
     - phases, phases_mc and the doubled-wire configuration; run in the
       clean-clone run of 01c377f. duty_cycle 2.35, 2.42 and 1.96 %
       (met), tap_spacing 5.20, 6.68 and 4.53 ps (missed at tt and ss),
       stage_df_dr 5.20, 10.63 and 3.43 ps (missed, stage 1); under
       mismatch 1.90 % and 3.83 ps (met), pooled 3.34 % (missed) and 4.85
       ps (met), pooled interval sigma 0.70 ps. The misses stand in
       ``signoff/pending``.
   * - G13
     - The mismatch bench credits a device with one instance a fin while
       the schematic draws one device, so its figures are optimistic by
       up to the square root of the fin count.
     - serious
     - The mismatch bench credits each merged device with the instances
       of its drawn cell, and a device drawn once with one draw (design
       notes, 36.1).
     - the test of G8; run. phases_mc's pooled interval sigma is 0.70 ps
       at 0.75 GHz in the clean-clone run of 01c377f, near the 1.0 ps
       that the square-root law predicts at scale 42.
   * - H1
     - Scaling the ICP copy inside the replica bias by 40 collapses the
       ICP node and gives K near 0.66; a pump scaled to carry it needs a
       10 pF filter whose preset takes 47 ns.
     - serious
     - The ICP copy keeps its revision-2 fins, a ratio of 1/42 of the
       replica; the filter set to 270 fF for the scaled line's gain
       (design notes, 35 and 37.8); the model bench prints K.
     - model bench at tt, ss and ff in the clean-clone run of 01c377f: K
       0.109 to 0.187, 0.079 to 0.122 and 0.147 to 0.266; bandwidth_low
       17.56, 11.66 and 24.33 MHz, bandwidth_high 28.06, 15.67 and 40.72
       MHz; run, met.
   * - H2
     - Decoupling capacitors on VBP and VBN at S = 40 put the bias pole
       at 26 MHz at ss, inside the loop's band; revision 2's own pole is
       137 MHz at ss, under ten times the loop bandwidth.
     - serious
     - No decoupling on VBP and VBN; a 30 fF Miller capacitor with 1.2
       kOhm across the replica, the amplifier and follower at 42 times
       their currents; the pole from VCTRL steps of the bias with the
       line's gate load in the model bench, and in the model's loop
       response (design notes, 35).
     - row bias_pole, the pole over the corner's highest loop bandwidth,
       at least 10: 13.48, 24.55 and 12.20 at tt, ss and ff (378, 385 and
       497 MHz) in the clean-clone run of 01c377f; run, met. It reads
       9.61 at ff with passives +20 % (make crossings, pending).
       model_agreement 5.28, 0.17 and 10.57 %.
   * - H3
     - The instance count was stated as S in one place and S times the
       fins in another; with S instances the pooled interval sigma lands
       near 1.7 ps.
     - serious
     - Every scaled device drawn as 42 times its fins one-fin instances.
     - phases_mc and the test of G8; run: pooled interval sigma 0.70 ps
       and duty sigma 0.70 % at tt in the clean-clone run of 01c377f.
   * - H4
     - The bias at S = 40 draws about 1.7 mW against 0.7 mW planned.
     - minor
     - Bias budget about 2 mW, total about 10 mW against the 20 mW row;
       the loop bench prints power by block (design notes, 36.5).
     - loop bench, power by block at tt, ss and ff in the clean-clone run
       of 01c377f: 9.32 mW at tt, of which the line 7.31, the bias 1.41,
       the mixers 0.28 and refsplit 0.15 mW; 15.71 mW at ff; run, met.
   * - H5
     - RESETN released soon after VDD rose: the band search ran on a
       settling bias, and LOCKED rose, then fell.
     - serious
     - RESETN low at least 1 us after VDD is in range (datasheet, 3 and 4).
     - no bench ramps VDD; not run.

4. Review of revision 3 as built, and revision 4 of the plan
============================================================

The landed revision 3 was read through a clean-clone run, its netlists and
notes, and held-out cases, and revision 4 of the plan (pre-stages, mixers
without contention, keepers, standby power, mismatch spans and a supply
feed-forward) was then worked through. J1 to J6 came from the first reading
and K1 to K5 from the second. Revision 4 is not built, so every row below is
pending except the records of J6, and each stands in ``signoff/pending``
under its own name.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - J1
     - The phase mixer joins two inverters at its summing node and draws
       current while its inputs disagree, so the dummy mixers waste power
       in lock, and with the line held every mixer fights.
     - serious
     - Dummy loads as copies of the input devices; no mixer current while
       the line is held; standby and calibration power as rows.
     - pending: a standby bench with power by block and the capture copy
       drawn in the loop's power.
   * - J2
     - phases_mc judges at a span of exactly T, where phases judges at T
       and T +-5 ps, so the mismatch rows are read under a kinder span.
     - serious
     - phases_mc at the spans that K3 sets; the pump bench prints the sigma
       of the charge-balance point over seeds.
     - pending: phases_mc, pump.
   * - J3
     - Stage 0 behind refsplit's sharp edges leaves a rail skew that stage 1
       carries (stage_df_dr and tap_spacing missed).
     - serious
     - Mixer inputs whose load does not depend on the other input, the
       stage memory brought down, then two pre-stages ahead of stage 0 and
       of the capture copy's stage 0.
     - pending: phases at tt, ss and ff at bands 0, 7 and 15.
   * - J4
     - The ripple bench runs 1 GHz only, and the rise from revision 2 is
       not traced.
     - minor
     - Ripple at 0.75 and 1.0 GHz, the rise traced, a feed-forward from VDD
       into the bias.
     - pending: ripple, ripple_blocks.
   * - J5
     - refsplit's step latch and the detector's arm latch hold their state
       by leakage, and the loop deck finds its operating point only with a
       shunt at ff.
     - serious
     - Keepers on every storage node; no retry that changes the circuit in
       a deck that makes a row.
     - pending: the loop at ff with its own shunt only; refsplit with REF
       held high in calibration at ss.
   * - J6
     - A pending reason quoted a doubled-wire figure, the datasheet's
       diagram showed CAPRAW, and the review's run exceeded the CPU budget.
     - minor
     - The reason and the diagram mended; the budget to be held with
       revision 4 in it.
     - pending: the CPU table of a clean-clone run with revision 4.
   * - K1
     - The capture copy's input is a pulse as long as REF's high time, which
       three starved stages can swallow at ss and 40 % duty.
     - serious
     - A step held until the flush, as LINT's is; the tuning bench reads
       EARLY from the measured CAPTURE.
     - pending: the search's trials at VPRE at ss and ff, 40 % duty.
   * - K2
     - With three stages ahead of A0 the loop update gains a term in the
       previous error that the model lacks.
     - minor
     - The model carries the lead; the filter set for at most 45 MHz.
     - pending: model with and without the term; loop at 0.75 GHz at ff.
   * - K3
     - At spans of T +-5 ps the mismatch rows cannot be met at S = 42.
     - serious
     - The mismatch rows judged at the loop's own span error under
       mismatch, held within 2 ps by a row of the project's own.
     - pending: phases_mc at those spans; the pump bench's seeds.
   * - K4
     - A feed-forward at VBP is cancelled by the replica loop, and the
       filtered dividers do not follow VDD at 50 MHz.
     - serious
     - Injection at VBN with ICP following; the two dividers compensated.
     - pending: an AC run from VDD to VBN, VBP and ICP; ripple at 0.75 GHz.
   * - K5
     - The loop deck's 554 transistors rise with the pre-stages, and the
       bench budgets already sum to about the whole CI budget.
     - minor
     - The capture copy stays out of the loop deck; block runs not
       repeated; the device row recorded out of reach if it cannot be met.
     - pending: a CPU table of a clean-clone run; the device count by
       block.
