* herpipe ramp testbench, 64 code-centre DC inputs
* ============================================================================
* ramp.sp  -  whole-lane code error at code centres
* ============================================================================

.include benches/ramp_levels.inc

.param period = {1/15e6}
.param tstop  = {(first_sample + levels + 4.5)*period}

vdd   vdd   0     {vdd}
.param clock_delay = 0
.include benches/clock.inc

* vinp and vinn step through the staircase of ramp_levels.inc

.include benches/lane.inc
.include benches/lane_start.inc

* ============================================================================
* run
* ============================================================================

.csparam period       = {period}
.csparam samples      = {levels}
.csparam first_sample = {first_sample}
.csparam vsupply      = {vdd}

.include benches/transient.inc
.tran {period/8} {tstop} 0 0.1n

.control
save v(clk) v(b1hi) v(b1lo) v(b2hi) v(b2lo) v(b3hi) v(b3lo) v(b4hi) v(b4lo)
+    v(fhi) v(fmid) v(flo) v(xadc.p1e) v(xadc.p2e) v(xadc.vcm)
+    v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n)
+    v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n)
run
echo "levels $&samples" > record.txt
.endc

.include benches/lane_run.inc

.end
