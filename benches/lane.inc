* ============================================================================
* lane.inc  -  the lane with its bench sources and raw-bit loads
* ============================================================================
* The deck gives vdd, the clock (clks) and the inputs (inps, inns).

.include spice/herpipe.sp
.include benches/sources.inc

rclk  clks  clk   50
rinp  inps  vinp  50
rinn  inns  vinn  50

xadc vinp vinn refp refn ibias clk b1hi b1lo b2hi b2lo b3hi b3lo b4hi b4lo
+    fhi fmid flo vdd 0 herpipe

* raw-bit loads
* Each bit drives a kit inverter, whose input (0.74 + 1.12 um of gate) is
* twice a flip-flop's D input (0.42 + 0.42 um), so the load is no lighter
* than the correction logic's, and each load is 2 devices rather than 34.
xl01 q01 b1hi vdd 0 sg13g2_inv_1
xl02 q02 b1lo vdd 0 sg13g2_inv_1
xl03 q03 b2hi vdd 0 sg13g2_inv_1
xl04 q04 b2lo vdd 0 sg13g2_inv_1
xl05 q05 b3hi vdd 0 sg13g2_inv_1
xl06 q06 b3lo vdd 0 sg13g2_inv_1
xl07 q07 b4hi vdd 0 sg13g2_inv_1
xl08 q08 b4lo vdd 0 sg13g2_inv_1
xl09 q09 fhi  vdd 0 sg13g2_inv_1
xl10 q10 fmid vdd 0 sg13g2_inv_1
xl11 q11 flo  vdd 0 sg13g2_inv_1
