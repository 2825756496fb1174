.. ===========================================================================
.. failures.rst  -  design failures met, with cause and fix
.. ===========================================================================

=========================
herpipe design failures
=========================

Each entry names the block, what failed, why, and what changed. Figures come
from schematic simulations unless marked otherwise.


1 Amplifier and common-mode loop
================================

1.1 CMFB with positive feedback
-------------------------------

The first cut of ota1 fed cmc into the gates of the first-stage current
sinks. Raising cmc then raised the output common mode, so the CMFB loop was
positive and the outputs ran to a rail. cmc now drives a small nMOS mirror
(xmc, xmd) that sets the second-stage load current, so a higher cmc lowers
the output common mode.

1.2 Input offset over the R4 budget
-----------------------------------

A hand estimate of ota1's input-referred offset from the first-stage loads
and sinks gave 4.6 mV at 3 sigma, over the 4 mV that R4 allows. The pMOS
loads were moved to the 4 um length family and the sinks to 54 um2 each,
which gives 3.7 mV by the same estimate. This is a hand estimate; the
40-seed mismatch bench at slow_cold is the run that judges it.

1.3 Stage-2 margin at fast_cold
-------------------------------

With Ck at 50 fF and 27.5 uA in its second stage, ota2 reached 54.5 degrees
of loop margin at fast_cold, under the 55 degrees of later_loop_pm. Ck went
to 60 fF and the second stage to 30 uA (0.75 of ota1's, above the 0.65 that
R8 asks), which gives 62.6 degrees in the same scratch loop.

1.4 Stage-1 margin at fast_cold
-------------------------------

With Ck at 100 fF, the loops bench gave stage 1 a margin of 53.5 degrees at
fast_cold, where its crossover reaches 82 MHz, under the 55 degrees of
stage1_loop_pm. Ck went to 115 fF (8.7 um square), which lowers every
crossover by about 13 %. In a scratch run of the p2 hold at fast_cold the
margin rose to 59.6 degrees at 73 MHz.

1.5 Static common-mode error of the CMFB
----------------------------------------

Each stage's output common mode sat 21 mV (typical) and 36 mV (fast_cold)
under vcm where the next stage samples it, in a 16-period transient of
stage 1 with stage 2 as load. Two causes added. vbc came from a copy of xmc
at its nominal 2.5 uA, while the first stage's own currents needed a cmc
4.6 mV lower (typical) to 12 mV lower (fast_cold) and up to 7.5 mV higher
(slow_cold), from a DC sweep of ota1 alone. The pMOS half of each switch
between the sensing capacitor and cmc fed its overlap charge onto cmc as
p1b rose, which moved the output common mode by a further 8 to 12 mV in the
amplify phase. vbc now comes from a half-circuit replica whose
common-mode input is tied to its own output (ota1, ota2), which brings the
DC part within 2 mV at the four corners, and the switches onto cmc are
nMOS alone. The same transient then reads -4 mV (typical), -3 mV
(fast_cold) and -5 to -10 mV (slow_cold).

1.6 Replica loop oscillated
---------------------------

The first replica had two high-impedance nodes in its loop (br and vbc)
and no compensation, and vbc swung from rail to rail at about 80 MHz in the
stage-1 transient, which drove the output common mode 300 mV either way. A
100 fF Miller capacitor from vbc to br (xcmr) splits the two poles, and the
loop settles.

1.7 Output reset at slow_cold
-----------------------------

At slow_cold the output short left 0.17 V of the last residue when p1e fell
(step bench), because at 0.6 V and a 1.08 V supply both devices of the
transmission gate sit near threshold while the open-loop amplifier drives
its outputs apart. The short is now four times wider (xmshn 16 um, xmshp
32 um), which leaves 0.07 V (step bench, schematic). The settling row now
takes the worse of the held step and the alternating step, so the step
that starts from the leftover of the opposite sign is the one gated.

1.8 Ck at the CkI expression
----------------------------

The procedure's CkI expression, evaluated with ota1's own gm1,2, gm5, C1
and the MDAC's full output load (compensation bench), gives 74 fF
(fast_cold) to 82 fF (slow_hot, wcs capacitors), against 115 fF in ota1.
With Ck at 75 fF the stage-1 loop margin fell to 41 degrees (fast_cold),
45 (typical), 50 (slow_hot) and 51 (slow_cold), under the 55 degrees of
stage1_loop_pm. Doubling the output stage (gm5 from 342 to 684 uS at
fast_cold) raised fast_cold only to 47 degrees, because xm5's gate doubles
C1 and the expression then gives about the same Ck. The pole of the buffer
node ap lies at 1.1 to 1.5 GHz, so it is not what the expression misses.
ota1 kept 115 fF and ota2 keeps 60 fF (1.25 times its expression). Which
other assumption of the expression the MDAC breaks is not established; it
stands in signoff/pending.

1.9 Wiring of the drawn OTA on the buffer nodes
-----------------------------------------------

With ota1, cmfb1, switches1 and caps1 extracted, the stage-1 loop margin at
fast_cold fell from 59 to 52.9 degrees (loops, CI configuration) and the
CMFB margin to 53.6. The drawn ota1 puts 40 fF of wiring on each of ap and
an, where the input pair, the sinks, the cascode source and Ck meet, which
lowers the pole of the current buffer. Ck went from 115 fF to 131 fF
(9.3 um square, layout and schematic), which gives 59.1 degrees and a CMFB
margin of 59.3 at fast_cold (loops_stage1, extracted core) and settling of
20.5 ns at slow_hot (step bench, extracted core) against 20.9 before.

1.10 Stage-1 residue at 0.400 V in one seed
------------------------------------------

The 40-seed mismatch run read a stage-1 residue peak of 0.40038 V in
seed 31, over the 0.4 V row. Most of that seed's excess came from ota1's
input offset, 1.23 mV sigma with the output common mode held at vcm (30
seeds, ota1 alone), which the MDAC doubles. The sinks and loads were too
short to match (xm3 and xm4) and the common-mode devices carried a fifth of
the variance. The sinks are now 18u/12u, the loads 15.6u/8u, the
common-mode loads 2u/2u, with the replica and bias legs scaled with them,
which brings the offset to 0.90 mV sigma and the spread of the stage-1
residue from 4.0 to 2.7 mV rms (20 seeds of a short stage-1 transient at
slow_cold, same seeds before and after).

1.11 Replica vbc low at fast and hot with a low supply
-----------------------------------------------------

At the crossing fast_hot_low (ff, 85 C, 1.08 V) the step bench read a
stage-1 output common-mode error of 47.8 mV where the residue is read, over
the 35 mV of step_settled_cm (make crossings). A DC sweep of ota1 alone
there puts vbc 35 mV under the cmc that the amplifier needs: the replica's
xm5r and xm8r sit at vbc (0.26 V) instead of at the output's 0.6 V, so
their drain voltages, and with them their currents, differ from xm5's and
xm8's most where vbc is lowest. Not yet fixed; a replica whose output is
held at vcm would remove the difference. It stands in signoff/pending.

2 Testbenches
=============

2.1 Metastable comparators in the AC operating point
----------------------------------------------------

With the latch clock held high, the operating point of a loop bench
balanced each comparator at q = qb, so the DAC switches sat half on and the
loop gain was wrong. The loop bench now holds each decision at the
comparator outputs through 50 ohm.

2.2 CMFB fixture pinned to a fixed voltage
------------------------------------------

A first loop bench tied cmc through its fixture to a fixed voltage, which
pulled the outputs to a rail at some corners. The fixture now returns cmc to
the value it takes in a settled transient (the output common mode less the
settled voltage on the CMFB capacitor).

2.3 Whole-lane operating point
------------------------------

The operating point of a stage or of the lane failed with NaN (a singular
matrix) because the capacitor plates between the sampling switches have no
DC path while the switches are open. Every transient bench but startup now
sets those plates, the summing nodes and the CMFB nodes with .ic (no uic)
from a settled run.

2.4 Loop bench reached its hold through a transient
---------------------------------------------------

The first loop bench ran three clock cycles of the whole lane to reach its
settled levels and then held the phases with DC sources in series. Its hold
in p1 did not converge, and a corner took about 15 minutes. The phases are
now DC sources behind 50 ohm, and each summing node and cmc has a 1 Gohm
fixture. The cmc fixture follows the output common mode plus vbc - vcm,
which is the level that the switched-capacitor loop keeps. The operating
point converges directly, and a corner takes 2 to 15 minutes.

2.5 Loops opened together
-------------------------

Injecting into every stage in one AC run moved stage 1's CMFB margin from
59.8 to 60.4 degrees at typical, because the stages share the vcm and vcmi
lines. Each loop is now opened alone.

2.6 Operating point at slow_cold
--------------------------------

The step bench's operating point failed at slow_cold (NaN in every node
after gmin stepping, source stepping and the transient operating point).
Stage 1 with its bias converged. The clock generator alone needed the
transient operating point, because its inverter chains have too much gain
for gmin and source stepping. Every bench that runs the clock generator now
gives its nodes a .nodeset at their levels with clk low, and gmin stepping
then converges at slow_cold.

2.7 Planted fault timed out in the loop bench
---------------------------------------------

With Ck at a tenth, stage 1's loops have no margin left. In one of the held
p1 operating points gmin and source stepping failed, and ngspice fell back
to its transient operating point, 10 us from power-up by default. The
ringing loop kept that transient running past the bench's 30 minutes at
fast_cold, so the faulted lane gave no stage1_pm there and the fault was
not caught. The loops bench now bounds the fallback at 100 ns in 1 ns steps
(optran). In the CI run (schematic) the four rows' figures at fast_cold are
unchanged (59.61, 60.02, 56.13 and 59.51 degrees), and the faulted copy
gives stage1_pm -4.4 degrees there in 15 minutes. At fast_cold the hold
with every stage amplifying still takes its operating point from that
fallback and sits at 0.34 V of output common mode, so its
stage1_pm_stage2_amplifying there is not used; R2 reads that figure at
slow_cold.

2.8 Every corner started from typical's values
----------------------------------------------

The transient benches forced cmc to 0.41 V at t = 0, where fast_cold
settles at 0.36 V and slow_cold at 0.47 V, and read their first figures
after three or four periods. In the ramp at fast_cold, stage 2 started
244 mV under vcm and was still 19 mV under it at the record's first read.
Every lane and stage bench now starts from one set of values in
benches/lane_start.inc or benches/stage1_bench.inc, runs seven periods of
lead-in before its record (the step bench four, then two more), and prints
each stage's output common-mode error at every instant that a figure is
read, which a row of the project's own configuration holds at every
corner.

2.9 Operating points of the held benches
----------------------------------------

With the replica in each OTA, the DC operating points of the loops and
loops_stage1 benches failed gmin and source stepping at fast_cold and
slow_cold and came only from ngspice's transient fallback, and one run
with the KLU solver (cmfb1 configuration, fast_cold) settled with the
stage-1 output common mode at 0.37 V. The kit's resistor model ran past its
vmax in the ladder while gmin stepped from zero. The held benches now give
starting guesses for the ladder taps, each replica output and each OTA's
bias legs (levels from a converged run at typical and slow_cold), and every
operating point at the four corners converges by gmin stepping alone
(loops and loops_stage1, extracted core). KLU did converge some of them
without the guesses, but not all, and it made the ota bench's DC sweep
singular at the held CMFB plates, so the held benches keep the sparse
solver. At the crossing slow_cold_bcs, loops_stage1 still finds no DC
solution, nor does the hold of `make loops-full` with stages 1 and 2 both
amplifying at fast_cold and slow_cold (signoff/pending).

3 Comparator and DAC decode
===========================

3.1 Hold latch hid an undecided comparator
------------------------------------------

The first comparator kept its decision in an SR latch for a whole period.
q and qb then always differed, so the decode's rule of enabling a reference
only once q and qb differ could never see an undecided comparator. The SR
latch was removed. q and qb are now inverters after the sense amplifier's
nodes, both low while latch is low, and each raw bit is read while its latch
is high.

3.2 Comparator kickback was sampled
-----------------------------------

latch1 and latch2 were the enable after two inversions while p1e and p2e
were it after three, so each stage's comparators began to regenerate as
much as 0.03 ns before its top plates opened (clockgen bench), and their
kick reached the sampled charge. Each latch clock now follows its early
phase falling through three inverters, 0.14 ns later at fast_cold and
0.32 ns at slow_cold. The ramp at fast_cold, which had given codes 1, 8
and 62 for 0, 9 and 63, now has no code error.

3.3 Gap node driven past the rails
----------------------------------

The 3.5 um gate that sets the non-overlap gap drove only its 2 fF wire, so
its gate-drain charge threw p1_off1 and p2_off1 from -0.92 V to +1.97 V at
every edge (a debug transient of the lane). The gate is now 1.5 um long
with 30 fF on its output, which keeps the gap (1.79 ns at fast_cold,
3.69 ns at slow_cold, clockgen bench) and leaves 0.24 V of overshoot.

4 Measurements
==============

4.1 Gain error read in the ideal segments
-----------------------------------------

The first 40-seed mismatch run at slow_cold gave stage-1 gain errors of up
to 115 % in 31 seeds. Comparator offsets of about 0.03 Vref had moved the
inputs next to a threshold (x = -0.234 or 0.203) into the next DAC segment,
while the fit still grouped the residues by the ideal thresholds. The
mismatch bench now records b1hi and b1lo, and each residue is fitted in the
segment that the comparators chose.

4.2 Timestep collapse in the sine run
-------------------------------------

The first full sine run at typical stopped at 67 clock periods with a
timestep of 1e-20 s at refp, as a clock edge began. The gear and trapezoidal
runs, with tighter and looser tolerances, all stopped somewhere between 1
and 67 periods. A dump of the shortest one showed p2_off1 in the clock
generator at -0.93 V as p2 fell. The long gate that sets the non-overlap
gap couples the falling edge into a node with no load but the next gate,
until its drain junction conducts. Each gap stage now carries its 2 fF of
wire, as the other clock nodes do, and the comparator tail its 1 fF. The
shortest failing case then ran 6 periods without a fault, but the CI run
still stopped at 14 periods, again at refp. In a copy of that run a
junction gmin of 0.1 nS, 10 Gohm from every node to ground, a larger
abstol, the trapezoidal rule, a plain capacitor for the refp decoupling and
ideal ladder resistors each got past the failing edge, so the failure
depends on the integration path rather than on one device. The sine and
ramp decks now set gmin = 1e-10 and rshunt = 1e10, but the next CI run of
the sine still stopped at 67 periods at refp. Every gear failure fell
exactly on a clock edge (a breakpoint of the clock source), with the
timestep at its floor of 1.25e-12 times the maximum step.

The CI run's deck, cut to 15 periods, fails the same way at 14 periods in
each of four runs, so the failure is repeatable. Raising ngspice's Newton
limit per time point from 10 to 100 iterations left every time point up to
the failing edge unchanged and still failed there, so the failing point is
not one that needs a few more iterations: every retry, down to the floor,
failed. In the last accepted point before it the lane was quiet and
ngspice's steps had grown to 4.4 ns. A clock without corners (a tanh of a
sine, 0.4 ns edges) failed within two periods, with and without the step
limit below, each time about 2 ns before a rising edge. The ramp, whose
staircase corners sit 33 fs before each rising clock edge, never failed in
the 290 rising edges of its four CI runs. Holding the step to period/16
(4.2 ns) still failed at 16 periods; holding it to period/32 (2.1 ns)
through the quiet half periods, the whole 136.5-period record runs (49
minutes, with other runs on the cores), and the sine deck now sets that
limit. A scratch copy without the limit, with a zero-volt source added
whose corners sit 10 ps into each clock edge (so that ngspice enters every
edge with 1 ps steps), also ran the whole record; the two scratch runs
(schematic) gave 36.324 and 36.325 dB of SNDR and 0.651 mW, and the CI run
of the committed deck repeats 36.324 dB, so the figures do not hang on the
integration path. This is a fix of the integration path, found by these
runs; the cause inside ngspice's retries is not established. The gmin and
rshunt options stay in the sine deck, as in the run that passed.

4.3 Timestep collapse: the cause
--------------------------------

The kit's PSP transistors and r3_cmc resistors do no limiting of the
voltage between Newton iterations. When a step spans a switching event
(a clock edge, a latch deciding), the first iterates can run to kilovolts
and then to NaN, and from a NaN ngspice halves the step down to its floor
without ever recovering; "refp" is named only because it is the first
node of the matrix. A dump of every iterate in four-corner runs of 20
lane periods showed iterates above 1 kV in each failing case and none above
19 V in the passing ones. The PULSE source also left the rising edges of
some periods (3, 11, 14 and 16 in one run) out of the breakpoint table, so
a step could cross an edge. The clock is now a PWL with the same corners
(benches/clock.inc, written by herpipe/stimuli.py), and every lane and
stage transient holds its step to 0.1 ns, with reltol = 1e-3 and KLU
(benches/transient.inc). In 16 runs of 20 periods (four corners, four
variants each) this ran 16 of 16 at about 15 s of CPU a period, where the
old settings (pulse clock, reltol = 1e-4) failed 2 of 16 at 21 s a period.
The gmin and rshunt options of 4.2 are gone.


4.4 Timestep collapse in the ramp at fast_cold
----------------------------------------------

With the settings of 4.3 and the gear rule, the ramp at fast_cold with
the extracted core stopped at 2.169 us (32.5 periods, inside the clock
generator's edges after clk falls) with "timestep too small", and a copy
cut to 2.4 us stopped at the same instant. Three more copies of the cut
run each ran through it: the step held to 0.05 ns (1731 s of CPU), reltol
at 1e-4 (1810 s) and the plain trapezoidal rule (1195 s, against 1217 s for
the failing gear run). The plain trapezoidal rule then stopped the ramp at
typical at 0.234 us, where gear runs through; a Newton limit of 5
iterations a point did not change that, while damping the rule slightly
(ngspice's xmu at 0.45, where 0.5 is the plain rule) ran past it. Every
lane and stage transient now uses the damped trapezoidal rule
(benches/transient.inc). In the next CI run every ramp, the sine, the
steps and the start-ups ran through, but mismatch seed 16 stopped at
0.768 us; under gear all 40 seeds had run, so the mismatch bench uses gear.
The cause inside ngspice's retries is the one of 4.3; the choice of rule
only moves where an iterate first runs away, so a long run can still
stop, and each signoff run is read for it.

4.5 A 0.2 ns step limit moved the clock edges
----------------------------------------------

To cut CPU time, the step limit of the lane transients went from 0.1 ns to
0.2 ns (`signoff sim` runs of 2026-12-26 from 08:27, stage 1's core
extracted with merged fingers). A lane period then took about 8 s of CPU in
place of 12 s, the ramp gave the same 64 codes at all four corners and the
sine the same SNDR, but the ramp at fast_cold read a capture hold of
1.727 ns where 0.1 ns gives 2.318 ns, and two mismatch seeds gave 0.04 %
less gain error (0.549 % against 0.586 %, 0.466 % against 0.506 %). Ten
periods of the lane at fast_cold with the clock generator's edges written
out, against a 0.05 ns limit, showed why: at 0.2 ns every latch and phase
edge came 0.14 to 0.28 ns early, where 0.1 ns kept them within 0.03 ns.
The damped trapezoidal rule's error estimate lets the step span the clock
generator's gate delays. With the error estimate tightened (trtol 1 in
place of 7) a 0.2 ns or 0.5 ns limit kept every edge within 0.02 ns, but
cost as much CPU as the 0.1 ns limit (158 and 139 s against 139 s), and
with trtol 2 or 3 a 0.5 ns limit stopped with "timestep too small" at 0.14
and 0.40 us. With the 0.2 ns limit, mismatch seed 18 of 40 also stopped at
1.104 us. The lane transients keep the 0.1 ns limit.

4.6 The ota bench's operating point at slow_cold
-------------------------------------------------

The first CI run with ota1 and switches1 simulated from their merged
fingers (2026-12-26 from 09:48) failed on the ota bench at slow_cold: dynamic
and true gmin stepping, source stepping and the transient fallback all
failed, so ota_gain_cold had no figure, where the same bench with the
unmerged netlist had converged. Start values for the held stages' common
mode, replica and bias nodes (benches/stage_start.inc, shared with
stage1_hold.inc) did not help by themselves; reltol 1e-3 for the bench did
(75.177 dB over the swing and 76.489 dB at zero output, against 75.19 dB
in the CI run of 06:04 and 76.488 dB in make ota-fixture before the merge).
At slow_hot, where both settings
converge, the least gain over the swing moves from 70.143 to 70.124 dB and
the gain at zero output stays at 72.261 dB (`signoff sim` runs of
2026-12-26 from 10:42, stage 1's core extracted). The ota bench and its
fixture copy now run at reltol 1e-3 (benches/ota_body.inc).

5 Model and logic
=================

5.1 An input step where the next stage samples
----------------------------------------------

The first version of the model's stage deck (benches/model_stage.sp)
stepped its input at each clk rising edge, as the lane benches do. That
edge is where stage 2 samples stage 1's residue, and the 0.79 V step
couples through stage 1's open input switches into its output just then.
Stage 2's settled residue read 0.3524 V where a run with the same samples
and a quiet input read 0.3642 V (`signoff sim` runs of 2026-12-26 from
13:34 and 13:37, typical, extracted stage-1 core). The deck now steps its
input a quarter period into p1, away from every sampling edge. The ramp
and mismatch staircases still step at the clk edge, by one code (12.5 mV)
except at the mismatch staircase's three jumps, and the step bench reads
stage 1 in a held phase, where no next stage samples; they were not
changed.

5.2 Stage-1 residue beyond the finite-gain equation
---------------------------------------------------

With gain from the loop gain and capacitor ratio alone, the model gave
37.59 dB at typical, 0.88 dB above the transistors' 36.71 dB. Stage 1's
held residues at +0.984 and -0.984 Vref fall 4.3 mV short of
((1 + Cs/Cf) x - (Cs/Cf) D) / (1 + 1/T) at T = 64.7 dB, and the gain
between +0.7 and +0.984 Vref is 0.981 of the ideal where the loop gain
gives 0.9994 (model bench, typical, extracted). A memory of the previous
sample fitted to three holds came out at -0.0076 V/V, but a fourth hold,
+0.7 Vref after +0.984 in place of after -0.984, read 3.2 mV more, which
is +0.0041 V/V; a linear memory does not describe it. The summing nodes'
common mode moves by 2 to 8 mV between sampling and the settled amplify
phase, by an amount that follows the signal, and the charge on each
side's Cs and Cf changes by 0.9 to 1.8 fC between the two instants (a
probe copy of the deck). The schematic shows the same shape (4.1 mV short
at +0.984 Vref, 1.0 mV at +0.7), so the drawn core is not its cause. The
model now adds a cubic term, taken at each corner from the two full-scale
holds, which the third hold confirms within 0.25 to 0.42 mV, and gives
37.31 dB at typical. The mechanism is not established.

5.3 OTA slips that the gain row did not see
-------------------------------------------

The planted circuit fault was first the output nMOS pair (xm5p, xm5n)
alone at the minimum length of 0.13 um: the OTA gain at slow_hot fell
only to 68.5 dB, because xm8's output resistance sets the second stage's.
The first-stage loads at 1 um gave 64.5 dB (ota bench, slow_hot,
schematic, `signoff sim` runs of 2026-12-26 from 13:51). Both still meet
the 60 dB row. The whole output stage at minimum length gives 52.6 dB
(schematic) and 52.7 dB (extracted), and that is the planted fault.

5.4 Assignment patterns in Icarus
---------------------------------

The first correction RTL held each stage's alignment registers in an
unpacked array assigned with '{...} patterns, which Icarus 13 rejects.
Each register is now a packed vector of its own.

5.5 Sign of the block powers
----------------------------

The power bench printed every block's power as negative in its run of
2026-12-26 from 14:28, because each zero-volt source's current flows from
vdd into its block and the deck negated it as it does for the supply
source itself. A first run of 16 periods had stopped at the bench's
20-minute limit; the bench now averages 8 periods within 60 minutes. The currents
of that run are right, and the datasheet's table is taken from them; the
deck now prints the block powers positive.
