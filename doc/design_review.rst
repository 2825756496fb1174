.. ===========================================================================
.. design_review.rst  -  review findings and the runs that cover them
.. ===========================================================================

=====================================
herpipe design review of the lane plan
=====================================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases by hand. Each finding below was fixed in the
plan. The table below gives the fix, the bench or run that covers it and
that run's result. Every result is a schematic simulation, and each names
its bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 22 21

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - Without an output reset, a full-scale DC input shows no residue step,
       and a near-Nyquist sine steps 0.78 V differential, which takes 27 to
       33 ns to settle to 0.3 %.
     - serious
     - Each stage shorts its OTA outputs in its sampling phase, closed with
       the phase and opened with its early edge (switches1, switches2).
     - step bench from two full periods, printing the residue at the reset,
       at the start and at the end of the held amplify phase, and
       settle_alternating_ns for an alternating +/-0.984 Vref input
     - Met (step bench, CI run). Residue at the reset 0.017 V
       (fast_cold) to 0.134 V (slow_cold), which the reset leaves as p1e
       falls; settle_ns 7.8 to 10.3 ns over the four corners;
       settle_alternating_ns 12.5 to 17.3 ns. The incomplete reset at
       slow_cold is on the pending list.
   * - R2
     - AC benches float the CMFB control node and the input plates, and a
       lane held wholly in amplify removes stage 2's sampling load from
       stage 1 (margin about 6 degrees high).
     - serious
     - Loops are held in p2 and in p1 separately. Floating nodes are fed
       through 1 Gohm from the levels they settle at, and the margin is
       shown unchanged with that resistor doubled.
     - loops bench at slow_cold: stage1_cmc_v, stage1_output_cm_v,
       stage1_pm_deg against stage1_pm_stage2_amplifying_deg, and
       fixture_shift_deg at every corner
     - At slow_cold, cmc 0.467 V and output common mode 0.609 V;
       stage1_pm_deg 66.1 with stage 2 sampling against 71.3 with it
       amplifying. Doubling the fixtures moves no margin by more than
       0.03 degrees at any corner.
   * - R3
     - A transient that starts with the CMFB unset leaves 84 to 215 mV of
       common-mode error after 8 cycles, past the redundancy.
     - serious
     - Every transient bench but startup sets the CMFB and plate nodes with
       .ic (no uic) from settled values.
     - sine bench printing each stage's output common mode over the
       record's first cycle (stage1_cm_first_v to stage4_cm_first_v)
     - Each stage's output common mode over the record's first cycle is
       0.587, 0.588, 0.592 and 0.588 V (stages 1 to 4), 8 to 13 mV under
       vcm (sine, typical, CI run), and the whole record, first samples
       included, gives 36.3 dB of SNDR.
   * - R4
     - At x = 0.984 the ideal residue is 387.5 mV against the 400 mV limit,
       and OTA offset reaches the residue times 1/beta.
     - serious
     - Code centres only, OTA input offset 3 sigma 4 mV or less with a pMOS
       pair, beta 0.38 or more, ladder 32 kohm or more with decoupled taps.
     - mismatch bench at slow_cold: residue_top_v and residue_bottom_v
       (x = +/-0.984) nominal, residue_zero_mv in each of the 40 seeds;
       bias bench for the ladder
     - Over the first 8 seeds at slow_cold, residue_top_v 0.383 to
       0.395 V and residue_bottom_v -0.393 to -0.382 V. Over the 40 seeds
       of the CI run, residue_zero_mv -5.5 to 7.2 mV, residue_peak_v at
       most 0.3947 V and gain_error_pct at most 0.23; ladder 39.6
       kohm (typical) and 43.2 kohm (slow_cold) with 1 pF on each tap used.
   * - R5
     - The plan's budgets add to 280 to 300 CPU minutes, and the sine run
       sat 58th of 66 at signoff's time-out.
     - serious
     - Locked rows ordered longest first, each long bench given twice its
       measured run, lane cost measured per corner.
     - cycles bench (10 clock periods of the lane) timed at each corner,
       and one whole signoff run timed in CI (section 3)
     - A 10-period lane transient costs 4.7 (typical), 5.4 (slow_hot),
       5.6 (slow_cold) and 5.0 (fast_cold) CPU minutes. The whole CI run
       took 85 minutes, the sine 54 of them; each run's start and end are
       in section 3.
   * - R6
     - A late comparator can drive Cs the wrong way after p2 rises, and an
       undecided latch (q = qb = 1) can connect refp to vcm.
     - moderate
     - p1e falling to p2 rising 1.5 ns or more at slow_cold, DAC switches
       enabled only once q and qb differ, break-before-make, at most one
       reference for every input state.
     - switches bench decode_faults over all 16 comparator states;
       decision bench at slow_cold and fast_cold with alternating
       +/-0.9 Vref and 1 uV over threshold; clockgen bench
     - decode_faults 0 at typical, slow_cold and fast_cold;
       wrong_reference_ns 0 at slow_cold and fast_cold, with the decision
       0.49 ns (slow_cold) and 1.19 ns (fast_cold) ahead of p2; p1e falling
       to p2 rising 2.86 ns at slow_cold and 1.57 ns at fast_cold.
   * - R7
     - No single clk edge captures all eleven raw bits, and a hold miss
       takes D2 or D4 a sample early.
     - moderate
     - The latch1 group is read on one clk edge and the latch2 group on the
       other, mid-window, then aligned.
     - lane benches read each group at the middle of its window
       (herpipe/lanebits.py, with tests for a wrong edge and a late stage);
       ramp with the correction logic co-simulated at fast_cold
     - Open. The correction logic is not built yet, so the co-simulated
       ramp has not been run.
   * - R8
     - Stage 2 drives a load of its own size with half of stage 1's
       current, so its margin sits about 5 degrees below stage 1's.
     - moderate
     - ota2's second stage carries at least 0.65 of ota1's current.
     - loops bench held in p1 at every corner, later_pm_deg and
       later_cmfb_pm_deg
     - Met at every corner. later_pm_deg 59.4 (typical), 62.3 (slow_hot),
       63.6 (slow_cold), 56.1 (fast_cold); later_cmfb_pm_deg 59.5 or more.
       ota2's second stage runs at 0.75 of ota1's current.
   * - R9
     - The bandwidth target was set at slow_cold, but slow_hot is slower,
       and a 45 MHz crossover there falls to 32 to 34 MHz.
     - moderate
     - Loop crossover of 40 MHz or more at slow_hot.
     - loops and step at slow_hot and slow_cold, on the schematic now and
       on the extracted core once drawn
     - Crossover at slow_hot 45.1 MHz (stage 1) and 42.1 MHz (stages 2 to
       4); stage1_pm_deg 65.1 (slow_hot) and 66.1 (slow_cold); settle_ns
       9.3 (slow_hot) and 7.8 (slow_cold) in the CI run. The extracted rerun waits for
       the drawn core.

2 Second review of the plan
===========================

A second reading of the plan and the specification raised the case below.
It held, and the fix is in the step bench and its measurement.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - failing case
     - fix
     - result
   * - S1
     - The step bench ran stage 1 from the clock generator, so p2 lasted
       about 30.5 ns and the settled value was read at its end. With a
       7 ns time constant at slow_hot, a residue still 1.3 % short at
       30.5 ns comes within 0.5 % of that end value at about 28 ns, and the
       settling row passed although true settling takes 37 ns.
     - The clock is held low for 110 ns in the measured amplify phase. The
       final value is read 105 ns after p2 rises, the band is 0.5 % of the
       whole step from the reset value (read 0.2 ns before p1e falls), and
       the time runs from p2 rising. herpipe/post.py has tests for a jump
       at p2, a drift after the reset opens and a short record.
     - Fixed. settle_ns is 7.8 to 10.3 ns at the four corners (step
       bench, CI run), with the final value 0.401 to 0.402 V read 105 ns
       into the held phase.

3 Run times
===========

The figures below are the wall minutes of each single-thread ngspice run in
the CI run of `.ci/run` on a fresh clone (8 cores, up to eight runs at
once), from the file times of its run folders: each run starts when its
deck is written and ends with its last output. Wall minutes are at least
the CPU minutes of a run. The cycles bench (10 clock periods of the whole
lane) is not part of the signoff run; its figures are CPU minutes of
`signoff sim` runs.

.. list-table::
   :header-rows: 1

   * - bench
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - cycles (10 periods)
     - 4.7
     - 5.4
     - 5.6
     - 5.0
   * - sine (136.5 periods)
     - 54.3
     - not run
     - not run
     - not run
   * - ramp (72.5 periods)
     - 33.0
     - 27.1
     - 29.7
     - 28.9
   * - mismatch, each of 40 seeds
     - not run
     - not run
     - 4.9 to 5.7
     - not run
   * - step
     - 2.0
     - 2.3
     - 2.0
     - 2.2
   * - startup
     - 17.0
     - 16.1
     - 16.5
     - 18.2
   * - loops
     - 9.1
     - 13.3
     - 8.2
     - 15.4
   * - loops with the planted fault
     - 8.9
     - 12.5
     - 8.0
     - 15.3
   * - ota
     - not run
     - 0.7
     - not run
     - not run

Start and end of each run, in minutes after the signoff run's first deck
(08:05:51): the sine and the four ramps from 0; the 40 mismatch seeds from
0 to 48.5, in the cores left free; step from 44.1 to 49.6; ota 47.4 to 48.1;
startup 47.6 to 66.3; loops 48.1 to 69.7. The spec item took 4183 s, and
the planted fault's four loops runs then took 919 s.

The whole CI run took 5112 s (85 minutes) on this machine, over the 30
minutes that the plan aims at. The sine alone is 54 minutes of one core,
because a lane period costs about 24 seconds of one core with the step held
to a 32nd of the period, and the sine runs 136.5 periods in one transient.
The 40 mismatch seeds and the four ramps add about 330 minutes of one core,
and the planted fault adds 15 minutes of wall time after the spec item. The
minutes of each long bench in signoff/herpipe.toml are about twice its
longest run here: sine 110, ramp 80, startup 40, loops 32.
