* herpipe stage-1 gain error and residue, 18 code-centre inputs
* ============================================================================
* mismatch.sp  -  stage-1 residue over code-centre inputs
* ============================================================================

.include spice/stage1.sp
.include spice/stage.sp
.include benches/mismatch_levels.inc

.param period = {1/15e6}
.param tstop  = {(first_sample + levels + 2)*period}

* ============================================================================
* bench sources, each behind 50 ohm
* ============================================================================

vdd   vdd   0     {vdd}
vrefp refps 0     0.8
rrefp refps refp  50
vrefn refns 0     0.4
rrefn refns refn  50
iib   0     ibs   20u
rib   ibs   ibias 50

vclk  clks  0     pulse(0 {vdd} {period} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk  clks  clk   50

* vinp and vinn step through the staircase of mismatch_levels.inc
rinp  inps  vinp  50
rinn  inns  vinn  50

* ============================================================================
* stage 1 with its clocks, bias and stage 2 as load
* ============================================================================

xclk  clk p1 p1b p1e p1eb p2 p2b p2e p2eb latch1 latch2 vdd 0          clockgen
xbias ibias refp refn vcm vcmi tap50 tap55 tap65 tap70
+     ib1 ib2 ib3 ib4 vdd 0                                           bias

xs1 vinp vinn r1p r1n b1hi b1lo p1 p1b p1e p1eb p2 p2b latch1
+   refp refn vcm vcmi tap65 tap55 ib1 vdd 0                          stage1
xs2 r1p  r1n  r2p r2n b2hi b2lo p2 p2b p2e p2eb p1 p1b latch2
+   refp refn vcm vcmi tap65 tap55 ib2 vdd 0                          stage

* stage 3 sampling, in place of the rest of the lane
cl_r2p r2p 0 165f
cl_r2n r2n 0 165f

* ib3 and ib4 end in OTA-like pMOS diodes
xd3 ib3 ib3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd4 ib4 ib4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* one flip-flop input on each raw bit
xl01 q01 qn01 0 b1hi vdd vdd 0 sg13g2_dfrbp_1
xl02 q02 qn02 0 b1lo vdd vdd 0 sg13g2_dfrbp_1
xl03 q03 qn03 0 b2hi vdd vdd 0 sg13g2_dfrbp_1
xl04 q04 qn04 0 b2lo vdd vdd 0 sg13g2_dfrbp_1

* estimated wire loads between blocks, as in the lane
cw_r1p  r1p    0  15f
cw_r1n  r1n    0  15f
cw_p1   p1     0  40f
cw_p1b  p1b    0  40f
cw_p1e  p1e    0  40f
cw_p1eb p1eb   0  40f
cw_p2   p2     0  40f
cw_p2b  p2b    0  40f
cw_p2e  p2e    0  40f
cw_p2eb p2eb   0  40f
cw_l1   latch1 0  40f
cw_l2   latch2 0  40f
cw_vcm  vcm    0  40f
cw_vcmi vcmi   0  40f

* ============================================================================
* settled start (no uic): summing nodes, plates and common-mode loops
* ============================================================================
* Values from a settled typical run. They also give the floating plates a
* DC value for the operating point.

.ic v(xs1.tp)=0.30 v(xs1.tn)=0.30 v(xs1.cmc)=0.41
+   v(xs1.bsp)=0.60 v(xs1.bsn)=0.60 v(xs1.bfp)=0.60 v(xs1.bfn)=0.60
+   v(xs1.xcmfb.sp)=0.41 v(xs1.xcmfb.sn)=0.41 v(xs1.xcmfb.bp)=0.60 v(xs1.xcmfb.bn)=0.60
.ic v(xs2.tp)=0.30 v(xs2.tn)=0.30 v(xs2.cmc)=0.41
+   v(xs2.bsp)=0.60 v(xs2.bsn)=0.60 v(xs2.bfp)=0.60 v(xs2.bfn)=0.60
+   v(xs2.xcmfb.sp)=0.41 v(xs2.xcmfb.sn)=0.41 v(xs2.xcmfb.bp)=0.60 v(xs2.xcmfb.bn)=0.60

* The clock generator's inverter chains have too much gain for gmin and
* source stepping at slow_cold, so its nodes start at their levels with clk
* low (p2 high).
.nodeset v(xclk.clk_bar)={vdd} v(xclk.clk_buf)=0 v(xclk.en1_b)={vdd} v(xclk.p1e_a)=0 v(xclk.p1e_b)={vdd}
+        v(xclk.p1eb_a)=0 v(xclk.latch1_a)=0 v(xclk.en1_d1)=0 v(xclk.en1_d2)={vdd} v(xclk.en1_d3)=0
+        v(xclk.en1_d4)={vdd} v(xclk.late1)=0 v(xclk.p1_a)={vdd} v(xclk.p1_off1)={vdd} v(xclk.p1_off2)=0
+        v(xclk.p1_off)={vdd} v(xclk.en2_b)=0 v(xclk.p2e_a)={vdd} v(xclk.p2e_b)=0 v(xclk.p2eb_a)={vdd}
+        v(xclk.latch2_a)={vdd} v(xclk.en2_d1)={vdd} v(xclk.en2_d2)=0 v(xclk.en2_d3)={vdd} v(xclk.en2_d4)=0
+        v(xclk.late2)={vdd} v(xclk.p2_a)=0 v(xclk.p2_off1)=0 v(xclk.p2_off2)={vdd} v(xclk.p2_off)=0
+        v(p1)=0 v(p1b)={vdd} v(p1e)=0 v(p1eb)={vdd} v(latch1)={vdd}
+        v(p2)={vdd} v(p2b)=0 v(p2e)={vdd} v(p2eb)=0 v(latch2)=0

* ============================================================================
* run
* ============================================================================

.csparam period       = {period}
.csparam first_sample = {first_sample}
.csparam vsupply      = {vdd}

.tran 0.1n {tstop}

.control
save v(p2e) v(r1p) v(r1n) v(b1hi) v(b1lo)
run
set wr_singlescale
set wr_vecnames
wrdata residue.txt v(p2e) v(r1p) v(r1n) v(b1hi) v(b1lo)
echo "period_s $&period" > record.txt
echo "first_sample $&first_sample" >> record.txt
echo "vdd $&vsupply" >> record.txt
.endc

.end
