* ============================================================================
* stage1_bench.inc  -  stage 1 with its clocks, bias and stage 2 as load
* ============================================================================
* The deck gives vdd, the clock (clks), the inputs (inps, inns) and stages 1
* and 2 (xs1, xs2).

.include benches/blocks.inc
.include benches/sources.inc

rclk  clks  clk   50
rinp  inps  vinp  50
rinn  inns  vinn  50

xclk  clk p1 p1b p1e p1eb p2 p2b p2e p2eb latch1 latch2 vdd 0          clockgen
xbias ibias refp refn vcm vcmi tap50 tap55 tap65 tap70
+     ib1 ib2 ib3 ib4 vdd 0                                           bias


* stage 3 sampling, in place of the rest of the lane
cl_r2p r2p 0 165f
cl_r2n r2n 0 165f

* ib3 and ib4 end in OTA-like pMOS diodes
xd3 ib3 ib3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd4 ib4 ib4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* raw-bit loads, as in lane.inc
xl01 q01 b1hi vdd 0 sg13g2_inv_1
xl02 q02 b1lo vdd 0 sg13g2_inv_1
xl03 q03 b2hi vdd 0 sg13g2_inv_1
xl04 q04 b2lo vdd 0 sg13g2_inv_1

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
* start values
* ============================================================================
* As in lane_start.inc: no uic, cmc and the sensing plates at 0.42 V, and
* nothing is read before the common-mode loops have settled.

.ic v(xs1.tp)=0.30 v(xs1.tn)=0.30 v(xs1.cmc)=0.42
+   v(xs1.bsp)=0.60 v(xs1.bsn)=0.60 v(xs1.bfp)=0.60 v(xs1.bfn)=0.60
+   v(xs1.xcmfb.sp)=0.42 v(xs1.xcmfb.sn)=0.42 v(xs1.xcmfb.bp)=0.60 v(xs1.xcmfb.bn)=0.60
.ic v(xs2.tp)=0.30 v(xs2.tn)=0.30 v(xs2.cmc)=0.42
+   v(xs2.bsp)=0.60 v(xs2.bsn)=0.60 v(xs2.bfp)=0.60 v(xs2.bfn)=0.60
+   v(xs2.xcmfb.sp)=0.42 v(xs2.xcmfb.sn)=0.42 v(xs2.xcmfb.bp)=0.60 v(xs2.xcmfb.bn)=0.60

* clock generator at its levels with clk low (p2 high)
.nodeset v(xclk.clk_bar)={vdd} v(xclk.clk_buf)=0 v(xclk.en1_b)={vdd} v(xclk.p1e_a)=0 v(xclk.p1e_b)={vdd}
+        v(xclk.p1eb_a)=0 v(xclk.latch1_a)={vdd} v(xclk.latch1_b)=0 v(xclk.en1_d1)=0 v(xclk.en1_d2)={vdd} v(xclk.en1_d3)=0
+        v(xclk.en1_d4)={vdd} v(xclk.late1)=0 v(xclk.p1_a)={vdd} v(xclk.p1_off1)={vdd} v(xclk.p1_off2)=0
+        v(xclk.p1_off)={vdd} v(xclk.en2_b)=0 v(xclk.p2e_a)={vdd} v(xclk.p2e_b)=0 v(xclk.p2eb_a)={vdd}
+        v(xclk.latch2_a)=0 v(xclk.latch2_b)={vdd} v(xclk.en2_d1)={vdd} v(xclk.en2_d2)=0 v(xclk.en2_d3)={vdd} v(xclk.en2_d4)=0
+        v(xclk.late2)={vdd} v(xclk.p2_a)=0 v(xclk.p2_off1)=0 v(xclk.p2_off2)={vdd} v(xclk.p2_off)=0
+        v(p1)=0 v(p1b)={vdd} v(p1e)=0 v(p1eb)={vdd} v(latch1)={vdd}
+        v(p2)={vdd} v(p2b)=0 v(p2e)={vdd} v(p2eb)=0 v(latch2)=0
