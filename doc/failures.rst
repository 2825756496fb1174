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
