* ============================================================================
* lane_start.inc  -  start values of the lane's floating nodes
* ============================================================================
* No uic: these set the summing nodes, plates and common-mode loops for the
* operating point, then let go. cmc and the sensing plates start at 0.42 V,
* between the 0.36 V (fast_cold) and 0.47 V (slow_cold) that they settle at,
* and the decks read nothing before the loops have settled (lead-in periods,
* checked by the common-mode error printed at every read).

.ic v(xadc.xs1.tp)=0.30 v(xadc.xs1.tn)=0.30 v(xadc.xs1.cmc)=0.42
+   v(xadc.xs1.bsp)=0.60 v(xadc.xs1.bsn)=0.60 v(xadc.xs1.bfp)=0.60 v(xadc.xs1.bfn)=0.60
+   v(xadc.xs1.xcmfb.sp)=0.42 v(xadc.xs1.xcmfb.sn)=0.42 v(xadc.xs1.xcmfb.bp)=0.60 v(xadc.xs1.xcmfb.bn)=0.60
.ic v(xadc.xs2.tp)=0.30 v(xadc.xs2.tn)=0.30 v(xadc.xs2.cmc)=0.42
+   v(xadc.xs2.bsp)=0.60 v(xadc.xs2.bsn)=0.60 v(xadc.xs2.bfp)=0.60 v(xadc.xs2.bfn)=0.60
+   v(xadc.xs2.xcmfb.sp)=0.42 v(xadc.xs2.xcmfb.sn)=0.42 v(xadc.xs2.xcmfb.bp)=0.60 v(xadc.xs2.xcmfb.bn)=0.60
.ic v(xadc.xs3.tp)=0.30 v(xadc.xs3.tn)=0.30 v(xadc.xs3.cmc)=0.42
+   v(xadc.xs3.bsp)=0.60 v(xadc.xs3.bsn)=0.60 v(xadc.xs3.bfp)=0.60 v(xadc.xs3.bfn)=0.60
+   v(xadc.xs3.xcmfb.sp)=0.42 v(xadc.xs3.xcmfb.sn)=0.42 v(xadc.xs3.xcmfb.bp)=0.60 v(xadc.xs3.xcmfb.bn)=0.60
.ic v(xadc.xs4.tp)=0.30 v(xadc.xs4.tn)=0.30 v(xadc.xs4.cmc)=0.42
+   v(xadc.xs4.bsp)=0.60 v(xadc.xs4.bsn)=0.60 v(xadc.xs4.bfp)=0.60 v(xadc.xs4.bfn)=0.60
+   v(xadc.xs4.xcmfb.sp)=0.42 v(xadc.xs4.xcmfb.sn)=0.42 v(xadc.xs4.xcmfb.bp)=0.60 v(xadc.xs4.xcmfb.bn)=0.60

* The clock generator's inverter chains have too much gain for gmin and
* source stepping at slow_cold, so its nodes start at their levels with clk
* low (p2 high).
.nodeset v(xadc.xclk.clk_bar)={vdd} v(xadc.xclk.clk_buf)=0 v(xadc.xclk.en1_b)={vdd} v(xadc.xclk.p1e_a)=0 v(xadc.xclk.p1e_b)={vdd}
+        v(xadc.xclk.p1eb_a)=0 v(xadc.xclk.latch1_a)={vdd} v(xadc.xclk.latch1_b)=0 v(xadc.xclk.en1_d1)=0 v(xadc.xclk.en1_d2)={vdd} v(xadc.xclk.en1_d3)=0
+        v(xadc.xclk.en1_d4)={vdd} v(xadc.xclk.late1)=0 v(xadc.xclk.p1_a)={vdd} v(xadc.xclk.p1_off1)={vdd} v(xadc.xclk.p1_off2)=0
+        v(xadc.xclk.p1_off)={vdd} v(xadc.xclk.en2_b)=0 v(xadc.xclk.p2e_a)={vdd} v(xadc.xclk.p2e_b)=0 v(xadc.xclk.p2eb_a)={vdd}
+        v(xadc.xclk.latch2_a)=0 v(xadc.xclk.latch2_b)={vdd} v(xadc.xclk.en2_d1)={vdd} v(xadc.xclk.en2_d2)=0 v(xadc.xclk.en2_d3)={vdd} v(xadc.xclk.en2_d4)=0
+        v(xadc.xclk.late2)={vdd} v(xadc.xclk.p2_a)=0 v(xadc.xclk.p2_off1)=0 v(xadc.xclk.p2_off2)={vdd} v(xadc.xclk.p2_off)=0
+        v(xadc.p1)=0 v(xadc.p1b)={vdd} v(xadc.p1e)=0 v(xadc.p1eb)={vdd} v(xadc.latch1)={vdd}
+        v(xadc.p2)={vdd} v(xadc.p2b)=0 v(xadc.p2e)={vdd} v(xadc.p2eb)=0 v(xadc.latch2)=0
