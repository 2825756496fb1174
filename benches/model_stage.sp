herpipe model deck: stage-1 and stage-2 settling from reset, held amplify phases
* ============================================================================
* model_stage.sp  -  stage settling and sampling delay for the lane model
* ============================================================================
* Run by herpipe/model/bench.py, which puts the corner's models and cells in
* front of it. The input alternates between +0.984 and -0.984 Vref. After six
* periods, clk is held low for 115 ns, so stage 1 amplifies its last sample
* (+0.984 Vref) to its settled value, then high for 115 ns, so stage 2 does
* the same with stage 1's settled residue. Then stage 1 holds -0.984 Vref,
* stage 2 its residue, and stage 1 +0.7 Vref, which follows a negative
* sample as the first did. The three stage-1 holds part its gain, its memory
* of the previous sample and its offset.

.param period  = {1/15e6}
.param hold    = 115n
.param second  = {6.5*period + hold}
.param third   = {second + hold}
.param fourth  = {third + hold}
.param fifth   = {fourth + hold}
.param tstop   = {fifth + hold}
.param x       = 0.984
.param xlast   = 0.7
.param quarter = {period/4}

vdd   vdd   0     {vdd}

vclk  clks  0     pwl(0 0
+                     {1*period} 0 {1*period + 0.5n} {vdd} {1.5*period} {vdd} {1.5*period + 0.5n} 0
+                     {2*period} 0 {2*period + 0.5n} {vdd} {2.5*period} {vdd} {2.5*period + 0.5n} 0
+                     {3*period} 0 {3*period + 0.5n} {vdd} {3.5*period} {vdd} {3.5*period + 0.5n} 0
+                     {4*period} 0 {4*period + 0.5n} {vdd} {4.5*period} {vdd} {4.5*period + 0.5n} 0
+                     {5*period} 0 {5*period + 0.5n} {vdd} {5.5*period} {vdd} {5.5*period + 0.5n} 0
+                     {6*period} 0 {6*period + 0.5n} {vdd} {6.5*period} {vdd} {6.5*period + 0.5n} 0
+                     {second} 0 {second + 0.5n} {vdd} {third} {vdd} {third + 0.5n} 0
+                     {fourth} 0 {fourth + 0.5n} {vdd} {fifth} {vdd} {fifth + 0.5n} 0)

* Each level starts a quarter period into p1 (or into a held p1). A step
* at the clk edge, where stage 2 samples, couples through stage 1's open
* input switches into its output and moved stage 2's settled residue by
* 12 mV.
vinp  inps  0     pwl(0 {0.6 + 0.2*x}
+                     {1*period + quarter} {0.6 + 0.2*x} {1*period + quarter + 0.5n} {0.6 - 0.2*x}
+                     {2*period + quarter} {0.6 - 0.2*x} {2*period + quarter + 0.5n} {0.6 + 0.2*x}
+                     {3*period + quarter} {0.6 + 0.2*x} {3*period + quarter + 0.5n} {0.6 - 0.2*x}
+                     {4*period + quarter} {0.6 - 0.2*x} {4*period + quarter + 0.5n} {0.6 + 0.2*x}
+                     {5*period + quarter} {0.6 + 0.2*x} {5*period + quarter + 0.5n} {0.6 - 0.2*x}
+                     {6*period + quarter} {0.6 - 0.2*x} {6*period + quarter + 0.5n} {0.6 + 0.2*x}
+                     {second + quarter} {0.6 + 0.2*x} {second + quarter + 0.5n} {0.6 - 0.2*x}
+                     {fourth + quarter} {0.6 - 0.2*x} {fourth + quarter + 0.5n} {0.6 + 0.2*xlast})
vinn  inns  0     pwl(0 {0.6 - 0.2*x}
+                     {1*period + quarter} {0.6 - 0.2*x} {1*period + quarter + 0.5n} {0.6 + 0.2*x}
+                     {2*period + quarter} {0.6 + 0.2*x} {2*period + quarter + 0.5n} {0.6 - 0.2*x}
+                     {3*period + quarter} {0.6 - 0.2*x} {3*period + quarter + 0.5n} {0.6 + 0.2*x}
+                     {4*period + quarter} {0.6 + 0.2*x} {4*period + quarter + 0.5n} {0.6 - 0.2*x}
+                     {5*period + quarter} {0.6 - 0.2*x} {5*period + quarter + 0.5n} {0.6 + 0.2*x}
+                     {6*period + quarter} {0.6 + 0.2*x} {6*period + quarter + 0.5n} {0.6 - 0.2*x}
+                     {second + quarter} {0.6 - 0.2*x} {second + quarter + 0.5n} {0.6 + 0.2*x}
+                     {fourth + quarter} {0.6 + 0.2*x} {fourth + quarter + 0.5n} {0.6 - 0.2*xlast})

.include benches/stage1_bench.inc

xs1 vinp vinn r1p r1n b1hi b1lo p1 p1b p1e p1eb p2 p2b latch1
+   refp refn vcm vcmi tap65 tap55 ib1 vdd 0                          stage1
xs2 r1p  r1n  r2p r2n b2hi b2lo p2 p2b p2e p2eb p1 p1b latch2
+   refp refn vcm vcmi tap65 tap55 ib2 vdd 0                          stage

* ============================================================================
* run
* ============================================================================

.csparam period  = {period}
.csparam vsupply = {vdd}
.csparam xinput  = {x}
.csparam xlast   = {xlast}

.include benches/transient.inc
.tran 0.1n {tstop} 0 0.1n

.control
set num_threads=1
save v(clk) v(p1) v(p1e) v(p2) v(p2e) v(r1p) v(r1n) v(r2p) v(r2n) v(refp) v(refn)
run
set wr_singlescale
set wr_vecnames
wrdata stage.txt v(clk) v(p1) v(p1e) v(p2) v(p2e) v(r1p) v(r1n) v(r2p) v(r2n) v(refp) v(refn)
echo "period_s $&period" > record.txt
echo "vdd $&vsupply" >> record.txt
echo "x $&xinput" >> record.txt
echo "xlast $&xlast" >> record.txt
.endc
.include benches/cpu.inc

.end
