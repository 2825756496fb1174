.. ===========================================================================
.. datasheet.rst  -  herpipe 6-bit 15 MS/s pipelined ADC lane
.. ===========================================================================

==============================================
herpipe: 6-bit, 15 MS/s pipelined ADC lane
==============================================

1 Description
=============

herpipe converts a 0.8 V pp differential input at 0.6 V common mode into a
6-bit code at 15 MS/s. It is built on IHP SG13G2 sg13_lv devices at 1.2 V
for the receive-power and eye monitor of an optical-link chip. Four 1.5-bit
MDAC stages and a 2-bit flash resolve the sample, and a small block of
logic aligns the eleven comparator bits and adds them into the code. Stage
1 is SHA-less, with bottom-plate sampling on transmission gates and a
cap_cmim array. Each MDAC uses a fully differential two-stage OTA with
current-buffer compensation and a switched-capacitor CMFB. Stages 2 to 4
are one cell at half the capacitance of stage 1. Nothing is trimmed, so
every figure below is untrimmed.

Stage 1's OTA, CMFB, switches and capacitor array (ota1, cmfb1, switches1,
caps1) are drawn, DRC and LVS clean, and simulated from their extracted
layouts (capacitance only) in every lane and stage bench. Every other block
is simulated from its schematic, with junction areas and estimated wire
loads.

2 Block diagram
===============

The lane and its correction logic are arranged as follows.

::

   vinp,vinn (50 ohm)  +--------+ r1 +-------+ r2 +-------+ r3 +-------+ r4 +-------+
   ------------------->| stage1 |--->| stage |--->| stage |--->| stage |--->| flash |
                       +--------+    +-------+    +-------+    +-------+    +-------+
                          b1hi,lo      b2hi,lo      b3hi,lo      b4hi,lo    fhi,fmid,flo
                             |            |            |            |            |
                       +-------------------------------------------------------------+
                       | herpipe_correct: capture, align, add -> code[5:0], valid     |
                       +-------------------------------------------------------------+
   clk (50 ohm)   -> clockgen: p1 p1e p2 p2e and complements, latch1, latch2
   ibias (50 ohm) -> bias: 10 uA to each OTA, ladder refp..refn -> vcm, taps, vcmi

Each stage computes res = 2 vin - D Vref with D in {-1, 0, +1} from two
comparators at +Vref/4 and -Vref/4. With F the number of flash comparators
above -Vref/2, 0 and +Vref/2, the output code is

::

   code = 30 + 16 D1 + 8 D2 + 4 D3 + 2 D4 + F

which is 0 to 63 for every input. Stage 1 samples as clk falls (p1e
falling) and amplifies while clk is low; stage 2 the reverse, and so on.

3 Pins
======

The analog lane (subcircuit herpipe in spice/herpipe.sp) has the pins
below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - pin
     - direction
     - function
   * - vinp, vinn
     - in
     - differential input, 0.8 V pp full scale at 0.6 V common mode
   * - refp, refn
     - in
     - references, 0.8 V and 0.4 V (Vref = 0.4 V)
   * - ibias
     - in
     - 20 uA bias current into an nMOS diode
   * - clk
     - in
     - 15 MHz clock, 0 to vdd, 50 % duty
   * - b1hi ... b4lo
     - out
     - stage comparator bits above +Vref/4 (hi) and -Vref/4 (lo), valid
       while the stage's latch clock is high
   * - fhi, fmid, flo
     - out
     - flash comparator bits above +Vref/2, 0 and -Vref/2
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, ground

The correction logic (module herpipe_correct in rtl/herpipe_correct.sv) has
the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - pin
     - direction
     - function
   * - clk
     - in
     - the lane's clk
   * - rst_n
     - in
     - synchronous reset, active low
   * - b1hi ... flo
     - in
     - the eleven raw bits. Stages 1 and 3 and the flash are captured on
       clk rising, stages 2 and 4 on clk falling
   * - code[5:0]
     - out
     - output code, registered on clk rising
   * - valid
     - out
     - high from the first code whose bits were all captured after reset

A code leaves the logic on the fourth clk rise after its sample, 3.5 clock
periods after stage 1 samples it.

4 Operating conditions
======================

Every figure in section 5 holds over the conditions in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - parameter
     - min
     - typical
     - max
   * - supply vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - sample rate
     -
     - 15 MS/s
     -
   * - input common mode
     -
     - 0.6 V
     -
   * - source impedance of input, references, bias and clk
     -
     - 50 ohm
     -

The signoff corners are typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V,
85 C, wcs passives), slow_cold (ss, 1.08 V, -20 C, wcs) and fast_cold (ff,
1.32 V, -20 C, bcs).

5 Performance
=============

The figures below come from the signoff runs of `.ci/run` on a fresh clone
on 2026-12-26 from 14:50 ("CI run", commit fe8f486), whose transistor
rows repeat those of the CI run from 11:39 figure for figure. The CI run of
commit 4948f73 from 15:45 repeats every figure of the table.
"Extracted" means stage 1's core from its layout with every other block
from its schematic; "schematic" means every block from its schematic;
"model" means the lane model of section 9 with its parameters from block
decks at that corner.
Where a row runs at several corners, the worst corner is given, and the
other corners follow in parentheses in the order typical, slow_hot,
slow_cold, fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 14 30 26

   * - parameter
     - limit
     - result
     - source
   * - SNDR, 7.148 MHz at -0.5 dBFS, 128 samples
     - 33 dB min
     - 36.71 dB (SFDR 45.24 dB, ENOB 5.81)
     - sine, typical, extracted
   * - power at 15 MS/s
     - 6 mW max
     - 0.727 mW
     - sine, typical, extracted
   * - code error on a 64-point ramp at code centres
     - 1 LSB max
     - 0 LSB at every corner
     - ramp, extracted
   * - stage-1 gain error, 40 mismatch seeds
     - 1 % max
     - 0.707 % (seed 20)
     - mismatch, slow_cold, extracted
   * - stage-1 residue peak at code-centre inputs (up to +/-0.394 V), 40
       mismatch seeds
     - 0.4 V max
     - 0.395 V (seed 27)
     - mismatch, slow_cold, extracted
   * - stage-1 settling to 0.5 %
     - 30 ns max
     - 20.3 ns at slow_hot (16.6, 15.4, 14.2)
     - step, extracted
   * - OTA DC gain, least over the output swing
     - 60 dB min
     - 70.1 dB at slow_hot, 75.2 dB at slow_cold
     - ota, extracted
   * - stage-1 MDAC loop phase margin
     - 55 deg min
     - 59.1 deg at fast_cold (61.7, 63.6, 64.6)
     - loops, extracted
   * - stage-1 CMFB loop phase margin
     - 50 deg min
     - 57.6 deg at fast_cold (61.9, 65.6, 62.2)
     - loops, extracted
   * - stages 2 to 4 MDAC loop phase margin
     - 55 deg min
     - 56.8 deg at fast_cold (59.9, 62.7, 63.6)
     - loops, extracted
   * - stages 2 to 4 CMFB loop phase margin
     - 50 deg min
     - 58.8 deg at fast_cold (63.1, 67.3, 66.4)
     - loops, extracted
   * - start-up common-mode error, 2 us after a 1 us supply ramp
     - 50 mV max
     - 12.2 mV at slow_hot (9.6, 9.3, 6.8)
     - startup, extracted
   * - raw bit held after its capture edge
     - 0.66 ns min
     - 2.32 ns at fast_cold (3.38, 5.37, 4.90)
     - ramp, extracted
   * - model SNDR, same sine and record
     - within 1.5 dB of the transistors
     - 37.31 dB, 0.60 dB from the transistors' 36.71 dB
     - model, typical
   * - model SFDR
     - 45 dB min (stretch)
     - 48.6 dB at slow_hot (48.8, 49.5, 49.3)
     - model
   * - model ENOB yield, 500 mismatch draws
     - 95 % at 5.3 ENOB min (stretch)
     - 100 % at slow_hot and slow_cold (least 5.72 and 5.74 bits)
     - model
   * - correction logic against the model's codes
     - 0 failures
     - 0 of 588 vectors
     - logic, Icarus
   * - unknown outputs after reset
     - 0
     - 0
     - logic, Icarus
   * - setup slack, slow and fast libraries, 5 % derate
     - 0 ns min
     - 27.66 ns
     - flow, routed
   * - hold slack, slow and fast libraries, 5 % derate
     - 0 ns min
     - 0.107 ns
     - flow, routed
   * - route violations
     - 0
     - 0
     - flow, routed

At the +/-0.4 V full-scale ends the stage-1 residue exceeds 0.4 V, and the
output code saturates there.

Each stage's output common mode stays within 35 mV of vcm where the next
stage samples it (largest 22.6 mV, mismatch seed 20). The ramp at fast_cold
with the correction logic co-simulated (ngspice d_cosim with Icarus) gave
the ideal codes 0 to 63 from the logic's own outputs, the same codes that
the lane's measurement reads from the raw bits (ramp_cosim, `signoff sim`
run of 2026-12-26 from 13:39, extracted, outside CI).

6 Typical curves
================

The plots below are written by doc/plots.py (`make plots`) from the CI run
named in section 5 and, for the loop gain, from a `signoff sim` run of the
loops_stage1 bench at typical on 2026-12-26 from 14:04 (extracted). The
residue plot was redrawn from a `signoff sim` run of the mismatch bench at
slow_cold on 2026-12-27 from 04:15 (extracted), whose 40 seeds draw the
same points as that CI run.

.. figure:: spectrum.png

   Output spectrum of the 7.148 MHz sine at typical (sine bench, CI run,
   extracted).

.. figure:: ramp_error.png

   Code error on the 64-point ramp at each corner (ramp bench, CI run,
   extracted).

.. figure:: residue.png

   Stage-1 residue against input in 40 mismatch seeds at slow_cold
   (mismatch bench, CI run, extracted).

.. figure:: loop_gain.png

   Stage-1 MDAC loop gain and phase in the amplify phase at typical
   (loops_stage1 bench, extracted).

.. figure:: ota1_layout.png

   Drawn stage-1 OTA (layout/ota1.py). The CMFB, switches and capacitor
   array are in cmfb1_layout.png, switches1_layout.png and
   caps1_layout.png.

7 Power by block
================

The supply power of each block while converting the 7.148 MHz sine at
typical is given below, averaged over 8 periods after seven lead-in
periods (power bench, `signoff sim` run of 2026-12-26 from 14:28,
extracted; `make power`). The bench gives each block a supply source of
its own. The plan's budget is given beside each figure.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - block
     - current
     - power
     - budget
   * - stage 1 (ota1, cmfb1, switches, two comparators)
     - 171 uA
     - 0.205 mW
     - 0.8 mW
   * - stages 2 to 4, each
     - 119 uA
     - 0.143 mW
     - 1.2 mW in all
   * - flash (three comparators)
     - 3.5 uA
     - 0.004 mW
     - 0.2 mW with the stages' comparators
   * - clock generator and switch drivers
     - 44 uA
     - 0.053 mW
     - 0.6 mW
   * - bias tree and ladder, from vdd
     - 20 uA
     - 0.024 mW
     - 0.3 mW with the references
   * - references and bias source
     -
     - 0.013 mW
     -
   * - total
     -
     - 0.728 mW
     - 3.1 mW

The total agrees with the 0.727 mW of the sine bench over its whole
record. The stages' comparators and switches are counted in their stage.
The raw bits' flip-flop loads in the bench draw the 0.0003 mW left between
the blocks and the supply.

8 Noise
=======

ngspice has no periodic noise analysis and its devices are silent in
transient, so the lane's noise is an estimate. Stage 1 held in its amplify
phase gives 1.09 mV rms of differential output noise from 100 kHz to
10 GHz (.noise, model_loop deck, typical, extracted), which is 0.55 mV rms
at the input through the stage gain of 2. The sampling capacitors hold
2kT/C of 0.17 mV rms. Together they estimate 0.57 mV rms input-referred
noise at typical (0.57 mV at slow_hot and fast_cold, 0.49 mV at slow_cold),
against the 0.1 LSB (1.25 mV) rms target that sets gm1,2. The transistor
SNDR above holds no device noise.

9 Model
=======

herpipe/model/ is a Python description of the lane's errors. Each stage's
settled residue is ((1 + Cs/Cf) x - (Cs/Cf) D) / (1 + 1/T), with T the
MDAC's loop gain, less the share of the step that is still missing at the
read instant, plus a cubic term and an offset; the comparators decide at
+/-Vref/4 plus their offset, and the flash at its thresholds plus its
offset. The correction is the code equation of section 2. The `model`
bench runs three block decks at the corner that signoff gives it and reads
the capacitors from the extracted caps1. The parameters it reads, and their
values at typical, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - parameter
     - deck and reading
     - typical
   * - Cs/Cf of caps1
     - extracted netlist, wiring in parallel with each capacitor counted
     - 0.9979
   * - stage-1 loop gain T
     - model_loop: stage 1 held in amplify, Tian probe, plateau below
       the OTA's dominant pole
     - 64.7 dB
   * - settling share at the read instant
     - model_stage: residue at the next stage's sampling edge against
       its value 105 ns into a held amplify phase
     - 7e-5 (stage 1), 2e-6 (stage 2)
   * - cubic term and offset
     - model_stage: held residues at +0.984 and -0.984 Vref, each after
       a sample of the other sign, beyond the finite-gain equation
     - -0.074 /V2, -1.65 mV (stage 1)
   * - comparator offset
     - model_comparator: a slow ramp across the +Vref/4 threshold
     - 0.07 mV
   * - mismatch
     - the kit's definitions: cap_cmim 1 %/sqrt(area in um2), and the
       threshold spread of the comparator's four input devices
     - 0.10 % on Cs/Cf, 8.7 mV on each comparator

Stages 2 to 4 take stage 1's loop gain and stage 2's settling, cubic term
and offset. The model's SNDR is computed for the transistor bench's own
record (no noise, no mismatch, the same sine and sampling instants), and
the ENOB yield over 500 draws with mismatch and the noise estimate of
section 8. Without the cubic term the model gave 37.59 dB, 0.88 dB above
the transistors. The cubic term accounts for 4.3 mV that stage 1's held
residue at full scale lacks beyond the finite-gain equation, and the third
hold (+0.7 Vref) agrees with it within 0.25 mV; its cause is not
established (doc/failures.rst 5.2).

The planted output-stage fault (the stage-1 OTA's output stage, xm5 and
xm8, at minimum length, tests/faults/ota1_output_length.patch) takes the OTA gain
at slow_hot from 70.1 to 52.7 dB (ota bench, extracted) and fails the
gain row. In the model it takes the loop gain at typical from 64.7 to
52.8 dB and moves the SNDR from 37.31 to 37.24 dB and the least ENOB of 500
draws from 5.76 to 5.74 bits (at slow_hot 61.0 to 44.8 dB, 36.98 to 37.03
dB and 5.72 to 5.65 bits; `signoff sim` runs of the model bench on a
patched copy, 2026-12-26 from 13:58): at 6 bits a gain error of 0.6 %
costs little.

10 Correction logic
===================

The latch1 group of raw bits (stages 1 and 3, flash) is decided while clk
is low and captured on clk rising, and the latch2 group (stages 2 and 4)
is decided while clk is high and captured on clk falling, each near the
end of its window because the comparators keep no hold latch. Three
registers align stage 1, two stage 3, and a falling-edge register plus two
rising-edge registers stage 2, so that every bit of one sample meets the
flash's bits; the code equation then forms the code. The logic has 33
flip-flops and routes in 185 cells on sg13g2_stdcell (flow bench).

The self-checking bench (rtl/herpipe_correct_tb.sv) drives 588 vectors of
raw bits with the comparators' timing (undecided for 1.5 ns into each
window, back to zero 2.3 to 4 ns after the capture edge) and checks every
code and the valid flag against the codes that herpipe/model/vectors.py
writes with the model's code equation (tests/cases/logic_vectors.txt). The
reset test (rtl/herpipe_correct_reset_tb.sv) counts unknown output bits
after reset in Icarus. The flow (flow/run.sh) takes the RTL through the
kit's stock OpenROAD flow at 15 MHz with the slow and fast libraries and a
5 % derate, and times the routed block at each library in a session of
its own.

11 Changes from the reference design procedure
===============================================

The OTA follows the design procedure of *Operational Amplifier: the
Two-Stage CMOS Transconductance Amplifier and its Design Procedure*
(section "Design procedure of the two-stage CMOS OTA"): noise sets gm1,2,
the loop bandwidth sets Ck, slew rate sets the branch currents and phase
margin sets gm5. Four things differ, for the reasons below.

The 1.2 V headroom
   At 1.08 V a pMOS input pair at the 0.6 V output common mode leaves no
   headroom for its tail, so the input common mode (vcmi, 0.3 V from the
   bias block) is set apart from the output common mode by the sampling
   switches, and the first stage is a folded cascode into a plain
   common-source output stage. The output then swings 0.2 V either side of
   0.6 V with xm5 near 0.35 V at the slow corners, so the OTA gain is held
   across that swing at both slow corners (70.1 and 75.2 dB).

The CMFB
   The procedure's amplifier is single-ended. herpipe's is fully
   differential, so each OTA has a switched-capacitor CMFB (cmfb1, cmfb2).
   Two capacitors from the outputs hold the control node cmc at their
   mean, and two more, charged to vcm and vbc in one phase and placed
   beside them in the other, bring that mean to vcm. vbc comes from a
   half-circuit replica in the OTA, so that it follows the control voltage
   that the OTA needs at each corner. The CMFB loop margin is 57.6 degrees
   or more (section 5).

The common-gate buffer in place of the nulling resistor
   In place of the procedure's resistor in series with the Miller
   capacitor, Ck feeds each output back into the source of the folded
   cascode (the current buffer of the section "Improving the designed
   OTA"), whose gm9 is 2.0 gm1,2 at every corner. This removes the
   right-half-plane zero without a resistor that must track gm5 over
   corners.

Ck against the CkI expression
   The expression, read with the product Cp C1 under the root, gives 76.6
   fF (fast_cold) to 86.9 fF (slow_hot) for ota1 and 47 to 49 fF for ota2
   (`make compensation`, schematic, 2026-12-26 from 09:18). At CkI the
   stage-1 loop margin is 41 to 51 degrees (schematic) and 38.0 degrees
   at fast_cold with the drawn core, under the 55 degrees required. ota1
   therefore uses 131 fF (1.5 to 1.7 times CkI) and ota2 60 fF (1.1 to
   1.35 times). The expression's own small-signal model gives 39 degrees
   at CkI under unity feedback and needs 112 to 126 fF for 60 degrees;
   with the MDAC's feedback factor and the drawn wiring it gives 64.3
   degrees where the transistors give 38.0, as if the first stage's output
   node held about 140 fF rather than 46 fF. The mechanism is not
   established, and the case stays open (doc/design_review.rst, F7).

12 Open items
=============

signoff/pending lists what is not met. At this release it holds the CPU
budget of CI, the CkI mechanism, the stage-1 crossover of 37.7 MHz at
slow_hot against the plan's 40 MHz, the 0.07 V that the output short
leaves at slow_cold, the p2-to-p1 gap of the clock generator, the output
common mode at the fast, hot, low-supply crossing, and R2's comparison at
fast_cold.
