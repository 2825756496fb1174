* herpipe stage-1 residue step, full-scale input, amplify phase held 115 ns
* ============================================================================
* step.sp  -  stage-1 settling from reset to +Vref
* ============================================================================

.param period = {1/15e6}
.param hold   = 115n
.param tstop  = {6.5*period + hold}

* inputs of the last cycle before the hold and of every second one before it
* (xa), and of the cycles between (xb), as a share of Vref
.param xa = 1.0
.param xb = 1.0

vdd   vdd   0     {vdd}

* four lead-in periods settle the common-mode loops, two more give the step
* its real history, then the sixth amplify phase (clk low) is held for 115 ns
vclk  clks  0     pwl(0 0
+                     {1*period} 0 {1*period + 0.5n} {vdd} {1.5*period} {vdd} {1.5*period + 0.5n} 0
+                     {2*period} 0 {2*period + 0.5n} {vdd} {2.5*period} {vdd} {2.5*period + 0.5n} 0
+                     {3*period} 0 {3*period + 0.5n} {vdd} {3.5*period} {vdd} {3.5*period + 0.5n} 0
+                     {4*period} 0 {4*period + 0.5n} {vdd} {4.5*period} {vdd} {4.5*period + 0.5n} 0
+                     {5*period} 0 {5*period + 0.5n} {vdd} {5.5*period} {vdd} {5.5*period + 0.5n} 0
+                     {6*period} 0 {6*period + 0.5n} {vdd} {6.5*period} {vdd} {6.5*period + 0.5n} 0)

* each level starts as its p1 begins
vinp  inps  0     pwl(0 {0.6 + 0.1*xa}
+                     {1*period} {0.6 + 0.1*xa} {1*period + 0.5n} {0.6 + 0.2*xb}
+                     {2*period} {0.6 + 0.2*xb} {2*period + 0.5n} {0.6 + 0.2*xa}
+                     {3*period} {0.6 + 0.2*xa} {3*period + 0.5n} {0.6 + 0.2*xb}
+                     {4*period} {0.6 + 0.2*xb} {4*period + 0.5n} {0.6 + 0.2*xa}
+                     {5*period} {0.6 + 0.2*xa} {5*period + 0.5n} {0.6 + 0.2*xb}
+                     {6*period} {0.6 + 0.2*xb} {6*period + 0.5n} {0.6 + 0.2*xa})
vinn  inns  0     pwl(0 {0.6 - 0.1*xa}
+                     {1*period} {0.6 - 0.1*xa} {1*period + 0.5n} {0.6 - 0.2*xb}
+                     {2*period} {0.6 - 0.2*xb} {2*period + 0.5n} {0.6 - 0.2*xa}
+                     {3*period} {0.6 - 0.2*xa} {3*period + 0.5n} {0.6 - 0.2*xb}
+                     {4*period} {0.6 - 0.2*xb} {4*period + 0.5n} {0.6 - 0.2*xa}
+                     {5*period} {0.6 - 0.2*xa} {5*period + 0.5n} {0.6 - 0.2*xb}
+                     {6*period} {0.6 - 0.2*xb} {6*period + 0.5n} {0.6 - 0.2*xa})

.include benches/stage1_bench.inc

xs1 vinp vinn r1p r1n b1hi b1lo p1 p1b p1e p1eb p2 p2b latch1
+   refp refn vcm vcmi tap65 tap55 ib1 vdd 0                          stage1
xs2 r1p  r1n  r2p r2n b2hi b2lo p2 p2b p2e p2eb p1 p1b latch2
+   refp refn vcm vcmi tap65 tap55 ib2 vdd 0                          stage

* ============================================================================
* run: full-scale step, then alternating +/-0.984 Vref
* ============================================================================

.csparam period  = {period}
.csparam vsupply = {vdd}

.include benches/transient.inc
.tran 0.1n {tstop} 0 0.1n

.control
save v(p1e) v(p2) v(r1p) v(r1n) v(vcm)
set wr_singlescale
set wr_vecnames

run
wrdata step.txt v(p1e) v(p2) v(r1p) v(r1n) v(vcm)

alterparam xa = 0.984
alterparam xb = -0.984
reset
run
wrdata alternating.txt v(p1e) v(p2) v(r1p) v(r1n) v(vcm)

echo "period_s $&period" > record.txt
echo "vdd $&vsupply" >> record.txt
.endc
.include benches/cpu.inc

.end
