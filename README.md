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

doc/datasheet.rst is the lane's datasheet: pins, operating conditions, the
table of results over corners (each figure naming its run and saying
whether it comes from the model, the schematic or the extracted core), the
main curves, power by block, the noise estimate, the lane model and the
changes from the reference design procedure. In short, from the CI run of
2026-12-26 from 14:50 with stage 1's core extracted:

| row | limit | figure |
|---|---|---|
| SNDR, 7.148 MHz at -0.5 dBFS (typical) | 33 dB or more | 36.7 dB |
| power (typical) | 6 mW or less | 0.73 mW |
| ramp code error, every corner | 1 LSB or less | 0 |
| stage-1 settling to 0.5 %, every corner | 30 ns or less | 20.3 ns (slow_hot) |
| stage-1 loop margin, every corner | 55 degrees or more | 59.1 degrees (fast_cold) |

The lane model (herpipe/model/) gives 37.3 dB at typical for the same
record, 0.6 dB from the transistors. The correction logic
(rtl/herpipe_correct.sv) passes its self-checking bench and reset test in
Icarus and routes through the kit's stock OpenROAD flow with positive
slack at the slow and fast libraries. Four planted faults (tests/faults/)
are caught: ota1's Ck at a tenth and a TopMetal1 spacing slip in the
capacitor array (signoff/caps1.toml), ota1's output stage at minimum
length (signoff/ota1.toml) and stage 3's bits taken a sample early in the
logic (signoff/herpipe.toml). signoff/pending lists every row still open.

![stage-1 OTA layout](doc/ota1_layout.png)

## Commands

The run times below were measured on this machine (8 cores), in CPU time
of one core unless a wall time is given.

| command | what it does | run time |
|---|---|---|
| `make sine` | converts the 7.148 MHz sine at typical and prints SNDR and power, nothing until its end | 41 to 52 min |
| `make layout` | draws ota1, cmfb1, switches1 and caps1 into build/gds/ and extracts ota1 and switches1 | 15 s |
| `make check` | pytest, the LU.b and wide-spacing check of each drawn GDS, signoff run on every configuration side by side, then signoff/pending | 287 to 327 min (44 to 51 min wall on 8 cores, the whole of `.ci/run`) |
| `make sim BENCH=step CORNER=slow_hot` | one bench at one corner | 2 min for step |
| `make logic` | the correction logic's bench and reset test in Icarus | 2 s |
| `make flow` | the correction logic through the stock OpenROAD flow | 1.2 min (1 min wall) |
| `make cosim` | the ramp at fast_cold with the correction logic in d_cosim | 15 min |
| `make power` | power by block at typical | 27 min |
| `make plots` | the datasheet's plots from a signoff run | a few seconds |
| `make crossings` | each block's shortest bench at three crossings | 30 min |
| `make kickback` | comparator kickback at fast_cold and slow_cold | 6 min |
| `make loops-full` | R2's loop comparison at fast_cold and slow_cold; it exits with an error while R2 stays open (signoff/pending) | 48 min |
| `make ota-fixture` | the ota bench with doubled fixtures at slow_cold | 45 s |
| `make compensation` | the CkI expression at four corners, schematic | 45 s |

`signoff` is a tool that the project needs, installed apart from it. It runs
the benches at the corners of the specification and holds every figure to its
limit. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending, which
lists each row of the specification that is not yet met or not yet built, with
its reason. `make check` fails on SIGNOFF FAIL. One bench at one corner runs
with `make sim BENCH=step CORNER=slow_hot`.

The PDK must be installed under `$PDK_ROOT` (ihp-sg13g2), with ngspice 45,
KLayout (the layout scripts use the kit's PCell library), Icarus Verilog,
Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (default
/opt/orfs/flow). In the lane benches each raw bit drives an sg13g2_inv_1,
a gate load like the flip-flop input of the correction logic. CI
(`.ci/run`) installs what it needs, builds from source and runs `make
check`.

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
| herpipe_correct | logic (rtl/) | clk rst_n b1hi b1lo b2hi b2lo b3hi b3lo b4hi b4lo fhi fmid flo code[5:0] valid |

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
| rtl/ | the correction logic in SystemVerilog, its self-checking bench and its reset test |
| flow/ | the stock OpenROAD flow's configuration, constraints and script for the correction logic |
| herpipe/ | Python measurements (codes from raw bits, SNDR, settling, gain error and residue, co-simulated codes, flow figures), the CkI expression and its model, the stimuli generator and the merge of extracted fingers |
| herpipe/model/ | the lane model, its block decks' readings, the logic bench's vector generator and the model command bench |
| tests/ | pytest tests, inputs in tests/cases/ (the logic vectors, generated by herpipe/model/vectors.py) and planted faults in tests/faults/ |
| layout/ | KLayout scripts that draw ota1, cmfb1, switches1 and caps1, the project's own check of the LU.b and wide-spacing rules, the snapshot generator, and extract.toml, which `signoff extract` reads before herpipe/merge.py |
| signoff/ | the signoff configurations, the locked limits, the crossings and the pending list |
| doc/ | datasheet, design review, design failures, the plots and their generator (doc/plots.py) |
