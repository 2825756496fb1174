* herpipe ramp testbench with the correction logic co-simulated
* ============================================================================
* ramp_cosim.sp  -  ramp codes from the correction logic in Icarus
* ============================================================================

.include benches/ramp_levels.inc

.param period = {1/15e6}
* The logic registers a code on the fourth clk rise after its sample, a
* period after the flash's capture, and its outputs are read half a period
* later, so the run is a period longer than ramp.sp.
.param tstop  = {(first_sample + levels + 5.5)*period}

vdd   vdd   0     {vdd}
.param clock_delay = 0
.include benches/clock.inc

.include benches/lane.inc
.include benches/lane_start.inc

* ============================================================================
* correction logic
* ============================================================================
* The raw bits keep their inverter loads from lane.inc, and the bridges
* draw no current. make cosim compiles build/herpipe_correct.vvp.

* clk and the bits pass through one bridge model, so the logic sees the
* lane's own skew between them.
abits [clk b1hi b1lo b2hi b2lo b3hi b3lo b4hi b4lo fhi fmid flo]
+     [lclk lb1hi lb1lo lb2hi lb2lo lb3hi lb3lo lb4hi lb4lo lfhi lfmid lflo] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* rst_n rises just after the third clk rise
atie  high tiehigh
.model tiehigh d_pullup
ars1  high   lclk null null rsync1 null resync
ars2  rsync1 lclk null null rsync2 null resync
ars3  rsync2 lclk null null rst_n  null resync
.model resync d_dff clk_delay=100p

acorrect [lclk rst_n lb1hi lb1lo lb2hi lb2lo lb3hi lb3lo lb4hi lb4lo lfhi lfmid lflo]
+        [lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 lvalid] correct
.model correct d_cosim simulation="ivlng" sim_args=["$ROOT/build/herpipe_correct.vvp"]

afromlogic [lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 lvalid]
+          [code5 code4 code3 code2 code1 code0 valid] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* ============================================================================
* run
* ============================================================================

.csparam period       = {period}
.csparam samples      = {levels}
.csparam first_sample = {first_sample}
.csparam vsupply      = {vdd}

.include benches/transient.inc
.tran {period/8} {tstop} 0 0.1n

* With any XSPICE device in the circuit ngspice drops trtol from 7 to 1 for
* the whole lane. xtrtol holds it at 7, so the lane steps as in ramp.sp.
.control
set xtrtol=7
save v(clk) v(b1hi) v(b1lo) v(b2hi) v(b2lo) v(b3hi) v(b3lo) v(b4hi) v(b4lo)
+    v(fhi) v(fmid) v(flo) v(xadc.p1e) v(xadc.p2e) v(xadc.vcm)
+    v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n)
+    v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n)
+    v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
run
echo "levels $&samples" > record.txt
set wr_singlescale
set wr_vecnames
wrdata logic.txt v(clk) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
.endc

.include benches/lane_run.inc

.end
