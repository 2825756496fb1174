* herpipe sine testbench, 7.148 MHz at -0.5 dBFS, 128 coherent samples
* ============================================================================
* sine.sp  -  whole-lane SNDR and power at 15 MS/s
* ============================================================================

.include spice/herpipe.sp

.param period       = {1/15e6}
.param signal_bin   = 61
.param samples      = 128
.param first_sample = 4
.param fin          = {signal_bin/samples/period}
.param amplitude    = {0.2*pwr(10, -0.5/20)}
.param tstop        = {(first_sample + samples + 4.5)*period}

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

.csparam period       = {period}
.csparam samples      = {samples}
.csparam first_sample = {first_sample}
.csparam signal_bin   = {signal_bin}
.csparam vsupply      = {vdd}

* Long lane runs lost their timestep (1e-20 s) at refp as a clock edge
* began, after 14 to 67 periods (doc/failures.rst). A junction gmin of
* 0.1 nS and 10 Gohm from every node to ground (1.5 ms on a 150 fF plate)
* did not cure it alone; with the step also held to period/32 (2.1 ns)
* through the quiet half periods, the whole record runs. period/16 did not.
.option gmin=1e-10 rshunt=1e10

.tran {period/8} {tstop} 0 {period/32}

.control
save v(b1hi) v(b1lo) v(b2hi) v(b2lo) v(b3hi) v(b3lo) v(b4hi) v(b4lo)
+    v(fhi) v(fmid) v(flo) v(xadc.p1e)
+    v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n)
+    v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n) i(vdd) i(vrefp) i(vrefn) v(ibs)
run

* power over the record, from every bench source
let t_from = (first_sample + 1)*period
let t_to   = (first_sample + samples + 1)*period
meas tran idd    avg i(vdd)   from=$&t_from to=$&t_to
meas tran irefp  avg i(vrefp) from=$&t_from to=$&t_to
meas tran irefn  avg i(vrefn) from=$&t_from to=$&t_to
meas tran vbias  avg v(ibs)   from=$&t_from to=$&t_to
let power_mw = 1e3*(-vsupply*idd - 0.8*irefp - 0.4*irefn + 20e-6*vbias)
echo "power_mw = $&power_mw"

* stage 1 samples as p1e falls
let half    = vsupply/2
let t_clock = period
meas tran first_fall when v(xadc.p1e)=$&half fall=1 from=$&t_clock

* each stage's output common mode over the record's first cycle
let t_first = first_fall + first_sample*period
let t_next  = t_first + period
let cm1 = (v(xadc.r1p) + v(xadc.r1n))/2
let cm2 = (v(xadc.r2p) + v(xadc.r2n))/2
let cm3 = (v(xadc.r3p) + v(xadc.r3n))/2
let cm4 = (v(xadc.r4p) + v(xadc.r4n))/2
meas tran stage1_cm_first_v avg cm1 from=$&t_first to=$&t_next
meas tran stage2_cm_first_v avg cm2 from=$&t_first to=$&t_next
meas tran stage3_cm_first_v avg cm3 from=$&t_first to=$&t_next
meas tran stage4_cm_first_v avg cm4 from=$&t_first to=$&t_next

* bench record for the codes
echo "period_s $&period" > record.txt
echo "first_fall_s $&first_fall" >> record.txt
echo "first_sample $&first_sample" >> record.txt
echo "samples $&samples" >> record.txt
echo "signal_bin $&signal_bin" >> record.txt
echo "vdd $&vsupply" >> record.txt

* raw bits on an even grid of period/8 for the codes
linearize v(b1hi) v(b1lo) v(b2hi) v(b2lo) v(b3hi) v(b3lo) v(b4hi) v(b4lo) v(fhi) v(fmid) v(flo)
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(b1hi) v(b1lo) v(b2hi) v(b2lo) v(b3hi) v(b3lo) v(b4hi) v(b4lo) v(fhi) v(fmid) v(flo)
.endc

.end
