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
that run's result. Each result names its bench, corner and run, and
whether stage 1's core was extracted; every other block is simulated from
its schematic.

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
     - Met (step bench, full run of section 3, extracted stage-1 core).
       Residue at the reset 0.005 V (fast_cold) to 0.070 V (slow_cold),
       which the reset leaves as p1e falls; settle_ns, now the worse of the
       held and the alternating step, 14.2 to 20.5 ns over the four
       corners. The incomplete reset at slow_cold is on the pending list.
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
     - At slow_cold, cmc 0.379 V and output common mode 0.593 V,
       stage1_pm_deg 64.6 with stage 2 sampling (loops, `signoff sim`,
       extracted stage-1 core). The comparison with stage 2 amplifying and
       the doubled fixtures now run only in `make loops-full`, outside CI.
       Doubling the fixtures moves no margin of the two holds by more
       than 0.04 degrees at fast_cold and 0.03 at slow_cold (extracted
       core, fingers not yet merged). With ota1 and switches1 simulated from their merged fingers
       (section 4), the hold with stages 1 and 2 both amplifying has a DC
       solution at slow_cold (output common mode 0.593 V, cmc 0.379 V):
       stage 1's margin is 69.9 degrees at 50.5 MHz with stage 2
       amplifying against 64.6 degrees at 49.3 MHz with it sampling, so
       the row's hold (stage 2 sampling) is the lower by 5.2 degrees
       (make loops-full, `signoff sim` of 2026-12-26 from 09:12, stage
       1's core extracted). At
       fast_cold gmin and source stepping still fail for that hold and the
       transient fallback settles with stage 1's output common mode at
       0.034 V, so the comparison there stays open (signoff/pending). In
       the same run the doubled fixtures (2 Gohm) found no DC solution for
       holds a and b at slow_cold (source stepping failed and the fallback
       settled near 0.05 V), where the unmerged netlist had found them, so
       the fixture check is open there on this revision too. The
       ota bench's gain at zero
       output is 76.488 dB at slow_cold and 76.487 dB with its fixtures
       doubled (make ota-fixture).
   * - R3
     - A transient that starts with the CMFB unset leaves 84 to 215 mV of
       common-mode error after 8 cycles, past the redundancy.
     - serious
     - Every transient bench but startup sets the CMFB and plate nodes with
       .ic (no uic) and runs seven lead-in periods before its record (F1).
     - every lane and stage bench prints each stage's output common-mode
       error at every instant that the next stage samples it
     - Largest error 10.8 mV in the sine at typical and 27.0 mV over the 40
       mismatch seeds at slow_cold (full run of section 3); the sine gives
       36.3 dB of SNDR.
   * - R4
     - At x = 0.984 the ideal residue is 387.5 mV against the 400 mV limit,
       and OTA offset reaches the residue times 1/beta.
     - serious
     - Code centres only, OTA input offset 3 sigma 4 mV or less with a pMOS
       pair, beta 0.38 or more, ladder 32 kohm or more with decoupled taps.
     - mismatch bench at slow_cold: residue_top_v and residue_bottom_v
       (x = +/-0.984) nominal, residue_zero_mv in each of the 40 seeds;
       bias bench for the ladder
     - Over the 40 seeds at slow_cold (full run of section 3, extracted
       stage-1 core), residue_top_v 0.380 to 0.391 V, residue_bottom_v
       -0.396 to -0.384 V, residue_zero_mv -5.7 to 4.5 mV, residue_peak_v
       at most 0.3962 V and gain_error_pct at most 0.71; ladder 39.6 kohm
       (typical) and 43.2 kohm (slow_cold) with 1 pF on each tap used.
   * - R5
     - The plan's budgets add to 280 to 300 CPU minutes, and the sine run
       sat 58th of 66 at signoff's time-out.
     - serious
     - Locked rows ordered longest first, each long bench given twice its
       measured run, lane cost measured per corner.
     - cycles bench (10 clock periods of the lane) timed at each corner,
       and one whole signoff run timed in CI (section 3)
     - Open. The run times of each bench at each corner are in section
       4; the signoff runs take more than the 200 CPU minutes asked of
       them (signoff/pending).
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
       0.42 ns (slow_cold) and 1.17 ns (fast_cold) ahead of p2 in the
       decision bench, whose latch rises 1.5 ns before p2; in the clock
       generator latch1 rises 3.37 ns before p2 at slow_cold, and p1e
       falls 3.69 ns before p2 rises (clockgen bench, schematic).
   * - R7
     - No single clk edge captures all eleven raw bits, and a hold miss
       takes D2 or D4 a sample early.
     - moderate
     - The latch1 group is read on one clk edge and the latch2 group on the
       other, mid-window, then aligned.
     - lane benches read each group at the middle of its window
       (herpipe/lanebits.py, with tests for a wrong edge and a late stage);
       ramp with the correction logic co-simulated at fast_cold
     - Met. The ramp at fast_cold with rtl/herpipe_correct.sv in d_cosim
       (Icarus) on the lane's own clk and raw bits gave the ideal codes 0
       to 63, and all 64 agree with the codes that lanebits.py reads from
       the raw bits; a code leaves the logic on the fourth clk rise after
       its sample (ramp_cosim, `signoff sim` run of 2026-12-26 from
       13:39, stage 1's core extracted, 15.1 CPU minutes; `make cosim`).
       Outside CI, because of its run time.
   * - R8
     - Stage 2 drives a load of its own size with half of stage 1's
       current, so its margin sits about 5 degrees below stage 1's.
     - moderate
     - ota2's second stage carries at least 0.65 of ota1's current.
     - loops bench held in p1 at every corner, later_pm_deg and
       later_cmfb_pm_deg
     - Met at every corner. later_pm_deg 59.9 (typical), 62.7 (slow_hot),
       63.6 (slow_cold), 56.8 (fast_cold); later_cmfb_pm_deg 58.8 or more
       (loops, `signoff sim`, extracted stage-1 core). ota2's second stage
       runs at 0.75 of ota1's current.
   * - R9
     - The bandwidth target was set at slow_cold, but slow_hot is slower,
       and a 45 MHz crossover there falls to 32 to 34 MHz.
     - moderate
     - Loop crossover of 40 MHz or more at slow_hot.
     - loops and step at slow_hot and slow_cold, on the schematic now and
       on the extracted core once drawn
     - On the extracted stage-1 core: crossover at slow_hot 37.7 MHz
       (stage 1, under the 40 MHz aimed at, signoff/pending) and 41.3 MHz
       (stages 2 to 4); stage1_pm_deg 63.6 (slow_hot) and 64.6
       (slow_cold) (loops, `signoff sim`); settle_ns 20.5 (slow_hot) and
       15.3 (slow_cold) (step, full run of section 3), within the 30 ns
       of the row.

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
     - Fixed. The hold is now 115 ns, after four lead-in periods and two
       that give the step its history (F1), and settle_ns is the worse of
       the held and the alternating step (F2). In the full run of section
       3, settle_ns is 14.2 to 20.5 ns over the four corners (extracted
       stage-1 core), with the final value 0.403 to 0.406 V read 105 ns
       into the held phase.

3 Review of the first lane
==========================

A review of the first lane's netlists, benches and records raised the
cases F1 to F7. Each held on reading. The table gives the fix, and the run
and result after it. Unless a result says otherwise, it comes from the
signoff run of signoff/herpipe.toml on 2026-12-26 from 03:19 ("full run"),
with the gear rule, reltol = 1e-3 and the step held to 0.1 ns, or from
`signoff sim` runs of single benches of the same revision; stage 1's OTA,
CMFB, switches and capacitor array are extracted from their drawn layouts
(capacitance only) in every lane and stage bench, and every other block is
its schematic. The lane transients have since moved to the trapezoidal
rule (doc/failures.rst 4.4); section 4 compares the two.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 33

   * - #
     - failing case
     - severity
     - fix
     - run and result
   * - F1
     - Every corner started from typical's .ic values (cmc at 0.41 V,
       where fast_cold settles at 0.36 V and slow_cold at 0.47 V), and the
       step bench read its held phase after three periods. In the ramp at
       fast_cold, stage 2 started 244 mV under vcm and was still 19 mV
       under it at the record's first read.
     - serious
     - One set of start values for every lane deck (benches/lane.inc,
       lane_start.inc, lane_run.inc, sources.inc) and every stage deck
       (stage1_bench.inc); seven lead-in periods before each record, four
       plus two in the step bench. post.py prints each stage's output
       common-mode error at every instant that the next stage samples it,
       held by the project's rows sine_settled_cm, ramp_settled_cm,
       step_settled_cm and mismatch_settled_cm (35 mV or less, every
       corner that the bench runs).
     - Met. Largest output common-mode error of any stage where the next
       stage samples it: sine 10.8 mV (typical); ramp 9.9 (typical), 13.5
       (slow_hot), 11.7 (slow_cold); step 18.7 (typical), 5.2 (slow_hot),
       11.3 (slow_cold), 15.6 (fast_cold); mismatch 27.0 mV over 40
       seeds (slow_cold). The ramp at fast_cold stopped at 2.169 us in the
       full run (doc/failures.rst 4.4). At the crossing fast_hot_low the
       step bench reads 47.8 mV (signoff/pending, crossings below).
   * - F2
     - Both held cycles of the step bench used x = +1, and at slow_cold the
       output short left 0.134 V of a 0.4 V residue, so the gated step
       started a third of the way to its target; the alternating step was
       gated by nothing.
     - serious
     - settle_ns is the worse of the held and the alternating step, each
       timed from p2 rising to the 0.5 % band of its own final value. The
       output short is four times wider (xmshn 16 um, xmshp 32 um).
     - Met. settle_ns (the worse of the two steps) 16.6 ns (typical),
       20.5 (slow_hot), 15.3 (slow_cold), 14.2 (fast_cold); the alternating
       step is the worse at every corner. The short leaves 0.070 V at
       slow_cold (0.168 V before it was widened, step bench), listed in
       signoff/pending as not cleared.
   * - F3
     - The CMFB's static error (the cmc that the OTA needs less vbc) set
       the output common mode 21 mV (typical) to 40 mV (fast_cold) off vcm
       in the startup bench, and the ota bench read gain only at zero
       differential output, while xm5 has little headroom at the bottom
       of the residue swing.
     - serious
     - vbc comes from a half-circuit replica of ota1 and ota2 whose
       common-mode input is tied to its own output, with a Miller
       capacitor on its two high-impedance nodes; the switches onto cmc
       are nMOS alone (doc/failures.rst 1.5 and 1.6). The ota bench reads
       DC gain from the slope of a DC sweep at each output 0.2 V either
       side of its common mode, and gain_db is the least of the three;
       ota_gain_cold holds it at slow_cold.
     - vbc within 0.7 mV of the cmc that ota1 needs at typical, slow_hot
       and fast_cold and 5.8 mV at slow_cold (DC sweep of ota1 alone).
       Startup common-mode error after 45 periods 9.7 mV (typical), 12.3 (slow_hot), 9.7 (slow_cold) and 6.1 (fast_cold), from 21, 40 and 14 mV before (startup bench). OTA gain, least
       over the swing: 70.1 dB at slow_hot (72.3 at zero output) and
       75.2 dB at slow_cold (ota bench, extracted ota1). At the crossing
       fast_hot_low the replica's vbc is 35 mV under the cmc needed
       (signoff/pending).
   * - F4
     - latch2 was en2_b after two inversions and p2e after three, so each
       stage's comparators fired about a gate delay before its top plates
       opened and their kick was sampled. The ramp at fast_cold gave codes
       1, 8 and 62 for 0, 9 and 63.
     - serious
     - Each latch clock follows its early phase falling through three
       inverters (clockgen). The kickback bench runs stages 1 and 2 on a
       sine three times, with every comparator, without stage 2's and
       without stage 1's, and prints the largest change of what each
       stage samples (make kickback).
     - latch1 rises 0.32 ns after p1e falls at slow_cold and 0.14 ns at
       fast_cold, and latch1 still rises 3.37 ns before p2 at slow_cold
       (clockgen bench); the decision bench at slow_cold, whose latch runs
       1.5 ns before p2, decides 0.42 ns ahead of it. Removing the
       comparators moves what stage 1 samples by 0.054 mV and what stage
       2 samples by 0.082 mV at fast_cold (kickback bench), under the
       2 mV asked. The fast_cold code errors are put down to the sampled
       kick: with the later latches the ramp at fast_cold gave no code
       error in the signoff run of 2026-12-26 from about 01:30 (reltol
       1e-4, Ck 115 fF), but no run changed the latches alone.
   * - F5
     - The raw bits have no hold latch and no clk edge falls mid-window,
       while herpipe/lanebits.py read them at the middle of their windows.
     - moderate
     - The latch1 group (stages 1 and 3, flash) is captured on clk
       rising and the latch2 group (stages 2 and 4) on clk falling, near
       the end of each window; lanebits.py reads each bit 1 ns (the
       flip-flop's setup at the slow library, rounded up) before its
       capture edge, and prints capture_hold_ns, the least time from a
       capture edge until a bit of its group changes, held by the
       project's row capture_hold (0.66 ns or more: the fast library's
       0.16 ns hold and 0.5 ns of margin).
     - capture_hold_ns 3.38 ns (typical), 5.37 (slow_hot), 4.90
       (slow_cold) and 2.32 ns (fast_cold) in the ramp, against 0.66 ns
       (CI run of 2026-12-26 from 11:39, extracted stage-1 core). The
       routed logic's capturing flip-flops (sg13g2_dfrbpq_1) need a hold
       of -0.02 ns at their own slews in the fast library, and 0.16 ns at
       most in its table (flow bench, `signoff sim` run of 2026-12-26 from
       13:39), so the hold margin at fast_cold is 2.16 ns or more.
   * - F6
     - The fast corners gave about 1.5 dB less SNDR than slow_hot and held
       the ramp's only code errors and the largest common-mode error.
     - moderate
     - After F3 and F4, the sine run once at fast_cold and slow_hot
       outside CI.
     - SNDR 36.28 dB (typical), 36.42 dB (fast_cold), 36.55 dB
       (slow_hot); SFDR 43.7, 46.2 and 45.4 dB (sine bench, `signoff sim`,
       schematic except stage 1's extracted core).
   * - F7
     - ota1's Ck (115 fF) did not follow the CkI expression (45 fF in its
       own comment).
     - moderate
     - herpipe/compensation.py evaluates the expression from the
       compensation bench's gm1,2, gm5, C1 and Cp of each OTA at each
       corner (make compensation); ota1.sp and ota2.sp quote its numbers.
     - CkI is 76.6 fF (fast_cold) to 86.9 fF (slow_hot, wcs capacitors)
       for ota1 and 47 to 49 fF for ota2 (`make compensation` of
       2026-12-26 from 09:18, schematic; Cp holds the present Ck). With
       Ck at the expression the stage-1 margin is 41 (fast_cold) to 51
       degrees (slow_cold), and doubling gm5 brings fast_cold only to 47,
       because xm5's gate adds to C1. Ck stays above the expression: ota1
       131 fF (raised from 115 fF for the drawn core's 40 fF on ap and an,
       doc/failures.rst 1.9), ota2 60 fF. herpipe/compensation.py also
       evaluates the expression's own small-signal model (input current
       into the buffer node, the common-gate buffer gm9 into C1, gm5 into
       the output, Ck from the output to the buffer node, the output's
       other load to ground). Under the procedure's unity feedback that
       model gives 38.8 to 39.5 degrees at CkI, not 60, and needs 112 to
       126 fF for 60 (ota1; ota2 38.8 to 39.9 degrees, 70 to 72 fF; make
       compensation, schematic): the expression as read, with the product
       Cp C1, does not hold even for its own model. With the MDAC's
       feedback factor the model needs less (60 to 69 fF). With the
       feedback factor read from the loop's own AC run (0.345) and the
       drawn core's wiring on the buffer node (80 fF in all) and on C1
       (46 fF in all) it gives 64.3 degrees at CkI, where the transistors
       give 38.0 degrees at 81 MHz (loops_stage1 at fast_cold, a copy of
       its `signoff sim` run of 2026-12-26 with both Ck set to CkI in the
       extracted ota1 netlist, 7.49 um squares). Cancelling the buffer
       node's capacitance with a negative capacitor gains the transistors
       5.6 degrees (43.6) and the model 3.7. The transistor loop lags the
       model by a phase that grows like one more pole near 130 MHz; the
       model with C1 at 140 fF in place of 46 fF gives both the
       transistors' margin (37.6 degrees) and their crossover (80.6 MHz),
       and the transistors' bp-to-ap transfer also reads a C1 well above
       46 fF (near 100 fF at 10 MHz, less at 40 MHz), as a Miller share of
       xm5's gate-drain capacitance would. So the assumption that the MDAC
       breaks is that the first stage's output node carries only its
       grounded C1; xm5's extracted gate-drain capacitance (about 2 fF)
       alone is too small to explain it, so the mechanism is not
       established (signoff/pending).

Crossings
---------

Each block's shortest bench ran once at three crossings that the
specification's ranges allow (`make crossings`, signoff/crossings/,
2026-12-26 from 03:19, stage 1's core extracted): fast_hot_low (ff, 85 C,
1.08 V, bcs passives), slow_cold_bcs (ss, -20 C, 1.08 V, bcs) and
fast_cold_wcs (ff, -20 C, 1.32 V, wcs). Results, in that order:

- ota: gain over the swing 70.4, 75.2 and 78.8 dB (60 dB or more).
- loops_stage1: stage-1 margin 58.3 and 64.2 degrees at fast_hot_low and
  fast_cold_wcs, CMFB margin 60.9 and 62.1 degrees. At slow_cold_bcs no DC
  operating point was found in that run (gmin and source stepping failed,
  and the transient fallback settled with the output common mode at
  0.05 V). With ota1 and switches1 simulated from their merged fingers
  (section 4) gmin stepping finds it: stage-1 margin 59.5 degrees at
  56.2 MHz, CMFB margin 57.9 degrees, output common mode 0.597 V
  (`signoff sim` of 2026-12-26 from 08:47, stage 1's core extracted). Why
  the unmerged netlist failed there is not established.
- step: settle_ns 23.2, 16.5 and 13.7 ns (30 ns or less); output
  common-mode error where the residue is read 47.8, 9.5 and 20.2 mV. At
  fast_hot_low this misses the project's step_settled_cm (35 mV): the
  replica's vbc is 35 mV under the cmc that ota1 needs there (DC sweep of
  ota1 alone), because xm5r and xm8r sit at vbc (0.26 V) rather than at the
  output's 0.6 V. Listed in signoff/pending with that figure.
- comparator: no wrong decision and no unreset output; decision 0.47, 1.06
  and 0.33 ns; kickback 0.28, 0.33 and 0.67 mV.
- clockgen: p1e falling to p2 rising 2.82, 3.41 and 1.94 ns; p2 falling
  to p1 rising 2.48, 2.99 and 1.72 ns; latch1 rising to p2 rising 2.62,
  3.08 and 1.80 ns; gap overshoot 0.20, 0.16 and 0.21 V.
- bias: ladder 36.0, 35.4 and 43.2 kohm; bias current error 3.8, 0.5 and
  8.2 %; headroom of the current outputs 280, 74 and 476 mV.
- switches: no decode fault; input switch 282, 2189 and 177 ohm, tracking
  THD -75.1, -52.6 and -83.9 dB.
- decision: no wrong reference at any of the three, with the decision
  1.05, 0.42 and 1.17 ns ahead of p2.

4 Run times
===========

`.ci/run` on a fresh clone with an empty HOME (2026-12-26 from 10:48, "CI
run", 8 cores, no other runs) passed in 47 minutes of wall time and 297
minutes of CPU (user and system, from /usr/bin/time around `.ci/run`), the
build and tests included. Each deck prints its own CPU seconds (cpu_s,
read from /proc for the simulator process); the table gives them in
minutes, with those of the CI run of 06:04 (before the fingers were
merged and the sine went to reltol 1e-4) in brackets.

.. list-table::
   :header-rows: 1

   * - bench
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - sine (139.5 periods, reltol 1e-4)
     - 44.8 (31.5 at reltol 1e-3)
     - not run
     - not run
     - not run
   * - ramp (75.5 periods)
     - 15.0 (17.5)
     - 14.8 (17.2)
     - 15.0 (17.1)
     - 14.8 (17.5)
   * - mismatch, each of 40 seeds (27 periods of stages 1 and 2, gear)
     - not run
     - not run
     - 2.6 to 3.4, 118.5 in all (159.5)
     - not run
   * - step
     - 1.7 (2.2)
     - 1.6 (2.2)
     - 1.8 (2.5)
     - 1.7 (2.6)
   * - startup (45 periods)
     - 7.9 (12.1)
     - 7.9 (11.7)
     - 7.7 (11.8)
     - 8.1 (12.0)
   * - loops
     - 4.0 (7.7)
     - 4.0 (5.8)
     - 4.6 (6.9)
     - 5.5 (12.4)
   * - ota
     - not run
     - 0.8 (1.4)
     - 0.6 (1.3)
     - not run

signoff/herpipe.toml took 280.6 CPU minutes of these (353.0 before). The
drawn blocks' configurations took 13.6 in all: ota1 0.6, cmfb1 2.1, caps1
4.1 with its two faults, switches1 6.8 (the step bench at four corners).
The five configurations now run side by side (make signoff), so the
blocks' runs fill the cores while the sine, the longest single run, ends
the lane's; the wall time is that of the lane's configuration.

A second CI run, of commit eb0492c (from 11:39, the CkI model fix and
documents on top of the revision above), gave the same figures in 54
minutes of wall time and 348 CPU minutes (signoff/herpipe.toml 328.7, the
mismatch seeds 136.2, the sine 51.5, each ramp 18.1 to 18.6), every bench
15 to 20 % slower than in the run from 10:48 with nothing else running on
the machine: its speed varies by that much between runs, so a comparison
of settings is made within one run or between runs side by side.

This is still over the 200 CPU minutes that the signoff runs of CI are to
take, and over the 40 minutes of wall time on 8 cores, though under 60;
signoff/pending keeps the budget open with these figures. The 40 mismatch
seeds take 42 % of it, and the sine at reltol 1e-4 alone sets the wall
time.

The CI run of commit fe8f486 (2026-12-26 from 14:50), the first with the
lane model, the correction logic and its flow, passed in 50.5 minutes of
wall time and 327.2 CPU minutes, with SIGNOFF PASS on all five
configurations. Every transistor figure equals that of the run from 11:39.
Per bench and corner, in CPU minutes from each deck's cpu_s: sine 45.8
(typical); ramp 17.3, 17.5, 17.3 and 17.6 (typical, slow_hot, slow_cold,
fast_cold); mismatch 124.0 for the 40 seeds; step 1.5, 1.4, 1.5 and 1.5;
startup 8.4, 8.0, 8.2 and 8.2; loops 4.4, 4.3, 5.1 and 5.0; ota 0.8
(slow_hot) and 0.6 (slow_cold); model 1.6, 1.5, 1.6 and 1.5 (its three
block decks); the logic bench under 0.1 and the flow about 1.3 (the flow
prints no CPU figure; 74 s in its `signoff sim` run from 13:39). The drawn
blocks' configurations took 2.8 (cmfb1), 5.0 (caps1, with 2.4 for its two
faults), 1.8 (ota1, with 1.0 for the output-stage fault besides its
layout build) and 8.2 (switches1). The ngspice runs add to 322.3 CPU
minutes.

The CI run of commit 4948f73 (2026-12-26 from 15:45, the same circuits
and benches) passed with the same figures in 43.8 minutes of wall time and
286.6 CPU minutes; its ngspice runs add to 282.8 (mismatch seeds 106.8,
ramps 58.1, sine 41.0, start-up 32.1, loops 18.3, model 6.3, step 5.4,
ota 1.3; drawn blocks 13.2 with their faults), 12 % less than in the run
from 14:50, which is the machine's spread again.

Attempts at the budget
----------------------

1. reltol 1e-3 with a PWL clock, KLU and a 0.1 ns step limit
   (doc/failures.rst 4.3): about 15 s of CPU a lane period against 21 to
   24 s, with the codes and settling of the table below.
2. The damped trapezoidal rule in place of gear (doc/failures.rst 4.4):
   the same cost, and it runs past the ramp's stop at fast_cold.
3. Parallel fingers merged (herpipe/merge.py): Magic extracts every finger
   of the drawn ota1 and switches1 as its own transistor, 164 and 163 of
   them where the schematics have 37 and 111. Merged into one device with
   m, each net keeping its junction area and perimeter and every extracted
   capacitor kept, the lane's ten-period cycles deck at typical took
   133.3 s of CPU in place of 158.2 s (-16 %) and drew 0.71209 mW against
   0.71204 mW; the ota bench read 70.1337 dB at slow_hot as before (signoff
   run of signoff/ota1.toml), loops_stage1 at fast_cold 59.062 and 57.598
   degrees as in the CI run, loops at fast_cold the same 56.79 and 58.83
   degrees in 5.5 CPU minutes in place of 12.4, and the ramp at fast_cold
   the same 64 codes and the same capture hold, 2.318 ns, in 14.7 CPU
   minutes in place of 17.5 (`signoff sim` runs of 2026-12-26 from 08:07,
   stage 1's core extracted).
   A mismatch seed takes 3.3 CPU minutes in place of 3.7 to 4.6.
4. A 0.2 ns step limit: a lane period in about 8 s of CPU, but the clock
   generator's edges came 0.14 to 0.28 ns early and one mismatch seed
   stopped; not kept (doc/failures.rst 4.5).

With the specification now built whole, the budget stays out of reach at
the settings that hold the figures. The locked rows need the sine at
typical, the ramp, step, start-up and loop benches at four corners and 40
mismatch seeds at slow_cold: about 140 periods of sine, 300 of ramp and
180 of start-up at 14 to 20 s of CPU a lane period, and 1080 periods of
stages 1 and 2 for the seeds at 7 s each, some 300 CPU minutes with the
loop and step benches, before the drawn blocks' runs, the model and the
faults. The sine alone, at the reltol of
1e-4 that its codes need, takes 41 to 52 CPU minutes on one core, longer
than the 40 minutes of wall time asked of the whole run.

The sine, whose codes moved at reltol 1e-3 (below), now runs at reltol
1e-4: 44.8 CPU minutes in the CI run, against 31.5 at reltol 1e-3 before
the merge, and it lies on CI's longest path.

Loosened settings
-----------------

The lane transients went from the gear rule at reltol 1e-4, with no step
limit (ramp), a 2.1 ns limit (sine) or 0.1 ns (step), to reltol 1e-3 with
KLU and a 0.1 ns limit, under the damped trapezoidal rule (gear for the
mismatch bench). The same revision at typical, stage 1's core extracted:

.. list-table::
   :header-rows: 1

   * - figure
     - gear, reltol 1e-4 (old)
     - gear, reltol 1e-3, 0.1 ns
     - trapezoidal (xmu 0.45), reltol 1e-3, 0.1 ns
   * - step settle_ns
     - 16.707
     - 16.642
     - 16.587
   * - step residue_end_v
     - 0.40559
     - 0.40556
     - 0.40545
   * - sine SNDR, dB
     - 36.692
     - 36.276
     - 36.276
   * - ramp codes, 64 code centres
     - no error
     - no error, the same 64 codes
     - no error, the same 64 codes

Old setting: `signoff sim` runs outside CI; gear with reltol 1e-3: the full
run of section 3; trapezoidal: step from `signoff sim`, sine and ramp from
the CI run. Settling moves by 0.12 ns at most and the ramp's codes are
equal, but the sine's SNDR moves by 0.42 dB, over the 0.3 dB asked: 5 of
its 128 codes differ by one LSB between the old setting and the new ones
(samples 17, 81, 99, 117 and 121), while the two new rules give the same
128 codes. A third run with the damped trapezoidal rule at reltol 1e-4
(`signoff sim`, 52 CPU minutes against 32) gave 36.71 dB, one code away
from the old setting and four from reltol 1e-3, so the looser reltol is
what moves those codes. The sine deck therefore runs at reltol 1e-4
(benches/sine.sp), under the same damped trapezoidal rule and 0.1 ns
limit: with ota1 and switches1 from their merged fingers it gives 36.710 dB
of SNDR and 45.24 dB of SFDR in 46.8 CPU minutes (a copy of the
`signoff sim` run of 2026-12-26 from 08:36), 0.02 dB from the old setting.
The ramp, step, start-up and mismatch decks keep reltol 1e-3.

The ota bench (and its fixture copy) went from reltol 1e-4 to 1e-3, for
its operating point at slow_cold with the merged fingers (doc/failures.rst
4.6). At slow_hot, where both settings converge, the least gain over the
swing is 70.124 dB against 70.143 dB (0.02 dB) and the gain at zero output
72.261 dB under both (`signoff sim` runs of 2026-12-26 from 10:42, stage
1's core extracted); the CI run reads 70.124 dB at slow_hot and 75.177 dB
at slow_cold.

5 Review of the drawn core and the model
========================================

A review of the drawn stage-1 core and the model raised G1 to G5. The
table gives those fixed; G1 to G4 are open.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 14 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - G5
     - The mismatch rows, run on the extracted stage-1 core, were labelled
       schematic.
     - minor
     - Labels say extracted; the residue row names its code-centre inputs.
     - read of datasheet sections 5 and 6
     - Fixed; merge.py's docstring on dw and dl draws stays open.
