* herpipe lane cost, ten clock cycles of the sine input
* ============================================================================
* cycles.sp  -  whole-lane transient of ten clock cycles
* ============================================================================

.include spice/herpipe.sp

.param period       = {1/15e6}
.param signal_bin   = 61
.param samples      = 128
.param first_sample = 4
.param fin          = {signal_bin/samples/period}
.param amplitude    = {0.2*pwr(10, -0.5/20)}
.param tstop        = {10*period}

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

vinp  inps  0     sin(0.6 {amplitude} {fin})
rinp  inps  vinp  50
vinn  inns  0     sin(0.6 {-amplitude} {fin})
rinn  inns  vinn  50

* ============================================================================
* lane and its loads
* ============================================================================

xadc vinp vinn refp refn ibias clk b1hi b1lo b2hi b2lo b3hi b3lo b4hi b4lo
+    fhi fmid flo vdd 0 herpipe

* one flip-flop input on each raw bit
xl01 q01 qn01 0 b1hi vdd vdd 0 sg13g2_dfrbp_1
xl02 q02 qn02 0 b1lo vdd vdd 0 sg13g2_dfrbp_1
xl03 q03 qn03 0 b2hi vdd vdd 0 sg13g2_dfrbp_1
xl04 q04 qn04 0 b2lo vdd vdd 0 sg13g2_dfrbp_1
xl05 q05 qn05 0 b3hi vdd vdd 0 sg13g2_dfrbp_1
xl06 q06 qn06 0 b3lo vdd vdd 0 sg13g2_dfrbp_1
xl07 q07 qn07 0 b4hi vdd vdd 0 sg13g2_dfrbp_1
xl08 q08 qn08 0 b4lo vdd vdd 0 sg13g2_dfrbp_1
xl09 q09 qn09 0 fhi  vdd vdd 0 sg13g2_dfrbp_1
xl10 q10 qn10 0 fmid vdd vdd 0 sg13g2_dfrbp_1
xl11 q11 qn11 0 flo  vdd vdd 0 sg13g2_dfrbp_1

* ============================================================================
* settled start (no uic): summing nodes, plates and common-mode loops
* ============================================================================
* Values from a settled typical run. They also give the floating plates a
* DC value for the operating point.

.ic v(xadc.xs1.tp)=0.30 v(xadc.xs1.tn)=0.30 v(xadc.xs1.cmc)=0.41
+   v(xadc.xs1.bsp)=0.60 v(xadc.xs1.bsn)=0.60 v(xadc.xs1.bfp)=0.60 v(xadc.xs1.bfn)=0.60
+   v(xadc.xs1.xcmfb.sp)=0.41 v(xadc.xs1.xcmfb.sn)=0.41 v(xadc.xs1.xcmfb.bp)=0.60 v(xadc.xs1.xcmfb.bn)=0.60
.ic v(xadc.xs2.tp)=0.30 v(xadc.xs2.tn)=0.30 v(xadc.xs2.cmc)=0.41
+   v(xadc.xs2.bsp)=0.60 v(xadc.xs2.bsn)=0.60 v(xadc.xs2.bfp)=0.60 v(xadc.xs2.bfn)=0.60
+   v(xadc.xs2.xcmfb.sp)=0.41 v(xadc.xs2.xcmfb.sn)=0.41 v(xadc.xs2.xcmfb.bp)=0.60 v(xadc.xs2.xcmfb.bn)=0.60
.ic v(xadc.xs3.tp)=0.30 v(xadc.xs3.tn)=0.30 v(xadc.xs3.cmc)=0.41
+   v(xadc.xs3.bsp)=0.60 v(xadc.xs3.bsn)=0.60 v(xadc.xs3.bfp)=0.60 v(xadc.xs3.bfn)=0.60
+   v(xadc.xs3.xcmfb.sp)=0.41 v(xadc.xs3.xcmfb.sn)=0.41 v(xadc.xs3.xcmfb.bp)=0.60 v(xadc.xs3.xcmfb.bn)=0.60
.ic v(xadc.xs4.tp)=0.30 v(xadc.xs4.tn)=0.30 v(xadc.xs4.cmc)=0.41
+   v(xadc.xs4.bsp)=0.60 v(xadc.xs4.bsn)=0.60 v(xadc.xs4.bfp)=0.60 v(xadc.xs4.bfn)=0.60
+   v(xadc.xs4.xcmfb.sp)=0.41 v(xadc.xs4.xcmfb.sn)=0.41 v(xadc.xs4.xcmfb.bp)=0.60 v(xadc.xs4.xcmfb.bn)=0.60

* The clock generator's inverter chains have too much gain for gmin and
* source stepping at slow_cold, so its nodes start at their levels with clk
* low (p2 high).
.nodeset v(xadc.xclk.clk_bar)={vdd} v(xadc.xclk.clk_buf)=0 v(xadc.xclk.en1_b)={vdd} v(xadc.xclk.p1e_a)=0 v(xadc.xclk.p1e_b)={vdd}
+        v(xadc.xclk.p1eb_a)=0 v(xadc.xclk.latch1_a)=0 v(xadc.xclk.en1_d1)=0 v(xadc.xclk.en1_d2)={vdd} v(xadc.xclk.en1_d3)=0
+        v(xadc.xclk.en1_d4)={vdd} v(xadc.xclk.late1)=0 v(xadc.xclk.p1_a)={vdd} v(xadc.xclk.p1_off1)={vdd} v(xadc.xclk.p1_off2)=0
+        v(xadc.xclk.p1_off)={vdd} v(xadc.xclk.en2_b)=0 v(xadc.xclk.p2e_a)={vdd} v(xadc.xclk.p2e_b)=0 v(xadc.xclk.p2eb_a)={vdd}
+        v(xadc.xclk.latch2_a)={vdd} v(xadc.xclk.en2_d1)={vdd} v(xadc.xclk.en2_d2)=0 v(xadc.xclk.en2_d3)={vdd} v(xadc.xclk.en2_d4)=0
+        v(xadc.xclk.late2)={vdd} v(xadc.xclk.p2_a)=0 v(xadc.xclk.p2_off1)=0 v(xadc.xclk.p2_off2)={vdd} v(xadc.xclk.p2_off)=0
+        v(xadc.p1)=0 v(xadc.p1b)={vdd} v(xadc.p1e)=0 v(xadc.p1eb)={vdd} v(xadc.latch1)={vdd}
+        v(xadc.p2)={vdd} v(xadc.p2b)=0 v(xadc.p2e)={vdd} v(xadc.p2eb)=0 v(xadc.latch2)=0

* ============================================================================
* run
* ============================================================================

.csparam period  = {period}
.csparam vsupply = {vdd}

.tran {period/8} {tstop}

.control
save v(b1hi) i(vdd)
run

* supply power over cycles 3 to 10, after the start
let t_from = 2*period
meas tran idd avg i(vdd) from=$&t_from
let supply_mw = -1e3*vsupply*idd
echo "supply_mw = $&supply_mw"
rusage time
.endc

.end
