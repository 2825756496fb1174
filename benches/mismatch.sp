* herpipe stage-1 gain error and residue, 18 code-centre inputs
* ============================================================================
* mismatch.sp  -  stage-1 residue over code-centre inputs
* ============================================================================

.include benches/mismatch_levels.inc

.param period = {1/15e6}
.param tstop  = {(first_sample + levels + 2)*period}

vdd   vdd   0     {vdd}
.param clock_delay = 0
.include benches/clock.inc

* vinp and vinn step through the staircase of mismatch_levels.inc

.include benches/stage1_bench.inc

xs1 vinp vinn r1p r1n b1hi b1lo p1 p1b p1e p1eb p2 p2b latch1
+   refp refn vcm vcmi tap65 tap55 ib1 vdd 0                          stage1
xs2 r1p  r1n  r2p r2n b2hi b2lo p2 p2b p2e p2eb p1 p1b latch2
+   refp refn vcm vcmi tap65 tap55 ib2 vdd 0                          stage

* ============================================================================
* run
* ============================================================================

.csparam period       = {period}
.csparam first_sample = {first_sample}
.csparam vsupply      = {vdd}

.include benches/transient.inc
* The gear rule here: with the damped trapezoidal rule, seed 16 stopped at
* 0.768 us with "timestep too small", while with gear all 40 seeds ran
* (doc/failures.rst, 4.4).
.option method=gear
.tran {period/8} {tstop} 0 0.1n

.control
save v(p2e) v(r1p) v(r1n) v(vcm) v(b1hi) v(b1lo)
run
set wr_singlescale
set wr_vecnames
wrdata residue.txt v(p2e) v(r1p) v(r1n) v(vcm) v(b1hi) v(b1lo)
echo "period_s $&period" > record.txt
echo "first_sample $&first_sample" >> record.txt
echo "vdd $&vsupply" >> record.txt
.endc
.include benches/cpu.inc

.end
