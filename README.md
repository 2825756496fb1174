<!-- ======================================================================
     README.md  -  herpipe pipelined ADC lane
     ====================================================================== -->

# herpipe

herpipe is a 6-bit, 15 MS/s pipelined ADC lane on IHP SG13G2 (sg13_lv devices,
1.2 V) for the receive-power and eye monitor of an optical-link chip. Four
1.5-bit MDAC stages and a 2-bit flash convert a 0.8 V pp differential input at
0.6 V common mode. Stage 1 is SHA-less, with bottom-plate sampling on
transmission gates and a cap_cmim array. Each MDAC uses a two-stage, fully
differential OTA with current-buffer compensation and a switched-capacitor
CMFB. Stages 2 to 4 are one cell at half the capacitance of stage 1.

```
 vinp,vinn (50 ohm)  +--------+ r1 +-------+ r2 +-------+ r3 +-------+ r4 +-------+
 ------------------->| stage1 |--->| stage |--->| stage |--->| stage |--->| flash |
                     +--------+    +-------+    +-------+    +-------+    +-------+
                        b1hi,lo      b2hi,lo      b3hi,lo      b4hi,lo    fhi,fmid,flo
 clk (50 ohm)   -> clockgen: p1 p1e p2 p2e and complements, latch1, latch2
 ibias (50 ohm) -> bias: 10 uA to each OTA, ladder refp..refn -> vcm, taps, vcmi
```

Each stage computes res = 2 vin - D Vref with D in {-1, 0, +1} from two
comparators at +Vref/4 and -Vref/4. With x = vin/Vref, the output code is

    code = 30 + 16 D1 + 8 D2 + 4 D3 + 2 D4 + F

where F counts the flash comparators above -Vref/2, 0 and +Vref/2.

## Results

Stage 1's OTA, CMFB, switches and capacitor array (ota1, cmfb1, switches1,
caps1) are drawn (layout/, doc/*_layout.png) and every lane and stage bench
runs them extracted from their layouts (capacitance only); every other
block is simulated from its schematic. Magic extracts each finger of a drawn
transistor as its own device; herpipe/merge.py merges the fingers that are in
parallel into one device with m, keeping each net's junction area and
perimeter and every extracted capacitor, and drops dummies with all four
terminals on one rail (ota1: 164 extracted transistors as 37 devices,
switches1: 163 as 111). signoff matches that netlist with the schematic and
with Magic's capacitance on every run. The figures below come from the
signoff runs of `.ci/run` on a fresh clone on 2026-12-26 from 10:48 ("CI
run"); doc/design_review.rst gives the CPU minutes of each bench.

| row | limit | figure | bench, corner, run |
|---|---|---|---|
| SNDR, 7.148 MHz at -0.5 dBFS | 33 dB or more | 36.7 dB (SFDR 45.2 dB, ENOB 5.81 bits) | sine, typical, CI run |
| power | 6 mW or less | 0.73 mW over the 128 converting periods | sine, typical, CI run |
| code error, 64 code centres | 1 LSB or less | 0 at every corner | ramp, all four corners, CI run |
| stage-1 gain error | 1 % or less | 0.71 % (40 seeds) | mismatch, slow_cold, CI run |
| stage-1 residue peak | 0.4 V or less | 0.395 V (40 seeds) | mismatch, slow_cold, CI run |
| stage-1 settling to 0.5 % | 30 ns or less | 20.3 ns (slow_hot) | step, all four corners, CI run |
| OTA DC gain, least over the swing | 60 dB or more | 70.1 dB (75.2 dB at slow_cold) | ota, slow_hot and slow_cold, CI run |
| start-up common-mode error | 50 mV or less | 12.2 mV (slow_hot) | startup, all four corners, CI run |
| stage-1 MDAC loop margin | 55 degrees or more | 59.1 degrees (fast_cold) | loops, all four corners, CI run |
| stage-1 CMFB loop margin | 50 degrees or more | 57.6 degrees (fast_cold) | loops, all four corners, CI run |
| stages 2 to 4 MDAC loop margin | 55 degrees or more | 56.8 degrees (fast_cold) | loops, all four corners, CI run |
| stages 2 to 4 CMFB loop margin | 50 degrees or more | 58.8 degrees (fast_cold) | loops, all four corners, CI run |

The worst corner is given where a row runs at several. The project's own
rows hold each stage's output common-mode error where the next stage
samples it to 35 mV (largest 22.6 mV, mismatch seed 20), the raw
bits' hold after their capture edge to 0.66 ns (least 2.32 ns, ramp at
fast_cold, CI run), and the OTA gain at slow_cold to 60 dB. The four
configurations of the drawn blocks (signoff/ota1.toml, cmfb1.toml,
switches1.toml, caps1.toml) run DRC, LVS and extraction on each layout and
one row on that block alone, and pass in the CI run; two planted faults,
ota1's Ck at a tenth and a TopMetal1 spacing slip in the capacitor array
(tests/faults/), run in signoff/caps1.toml and are caught. The correction
logic and the lane model are not built yet, and signoff/pending lists them
with every row still open.

![stage-1 OTA layout](doc/ota1_layout.png)

## Commands

    make sine       # converts the 7.148 MHz sine at typical and prints SNDR and power
    make layout     # draws ota1, cmfb1, switches1 and caps1 into build/gds/
    make check      # pytest, the LU.b and wide-spacing check of each drawn GDS,
                    # then signoff run on every configuration (side by side), then signoff/pending
    make crossings  # each block's shortest bench at the three crossings (outside CI)
    make kickback loops-full ota-fixture compensation   # one-time checks (outside CI)

`signoff` is a tool that the project needs, installed apart from it. It runs
the benches at the corners of the specification and holds every figure to its
limit. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending, which
lists each row of the specification that is not yet met or not yet built, with
its reason. `make check` fails on SIGNOFF FAIL. One bench at one corner runs
with `make sim BENCH=step CORNER=slow_hot`.

The PDK must be installed under `$PDK_ROOT` (ihp-sg13g2), with ngspice 45 and
KLayout (the layout scripts use the kit's PCell library). In the lane
benches each raw bit drives an sg13g2_inv_1, a gate load like the
flip-flop input of the correction logic, which is not built yet.
CI (`.ci/run`) installs what it needs, builds from source and runs `make check`.

## Blocks and ports

Every block is a hand-written SPICE subcircuit in its own file under spice/.
The ports are listed below.

| block | kind | ports |
|---|---|---|
| herpipe | parent | vinp vinn refp refn ibias clk b1hi b1lo b2hi b2lo b3hi b3lo b4hi b4lo fhi fmid flo vdd vss |
| stage1, stage | parent | vinp vinn outp outn bhi blo p1 p1b p1e p1eb p2 p2b latch refp refn vcm vcmi thp thn ib vdd vss |
| flash | parent | inp inn fhi fmid flo latch tap50 vcm tap70 vdd vss |
| ota1, ota2 | leaf | inp inn outp outn cmc vbc ib vdd vss |
| cmfb1, cmfb2 | leaf | outp outn cmc vcm vbc p1 p1b p2 p2b vdd vss |
| switches1, switches2 | leaf | vinp vinn bsp bsn bfp bfn tp tn outp outn refp refn vcm vcmi hq hqb lq lqb p1 p1b p1e p1eb p2 p2b vdd vss |
| caps1, caps2 | leaf | bsp bsn bfp bfn tp tn vss |
| comparator | leaf | inp inn thp thn latch q qb vdd vss |
| clockgen | leaf | clk p1 p1b p1e p1eb p2 p2b p2e p2eb latch1 latch2 vdd vss |
| bias | leaf | ibias refp refn vcm vcmi tap50 tap55 tap65 tap70 ib1 ib2 ib3 ib4 vdd vss |

The flash takes only the three ladder taps that it compares against. The
comparator has no hold latch: q and qb are both low while latch is low, and
exactly one rises once it has decided. This lets the DAC decode in the
switches tell an undecided comparator from a decided one, so each raw bit is
valid while its latch clock is high (half a period) rather than a whole period.

## Contents

| folder | contents |
|---|---|
| spice/ | one subcircuit per block |
| benches/ | ngspice testbenches, their shared includes, and the staircases and clock that herpipe/stimuli.py writes for them |
| herpipe/ | Python measurements (codes from raw bits, SNDR, settling, gain error and residue), the CkI expression and its model, the stimuli generator and the merge of extracted fingers |
| tests/ | pytest tests of the measurements, and planted faults in tests/faults/ |
| layout/ | KLayout scripts that draw ota1, cmfb1, switches1 and caps1, the project's own check of the LU.b and wide-spacing rules, the snapshot generator, and extract.toml, which `signoff extract` reads before herpipe/merge.py |
| signoff/ | the signoff configurations, the locked limits, the crossings and the pending list |
| doc/ | design review and design failures |
