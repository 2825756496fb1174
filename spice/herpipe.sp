* ============================================================================
* herpipe.sp  -  6-bit 15 MS/s pipelined ADC lane
* ============================================================================

.include stage1.sp
.include stage.sp
.include flash.sp

.subckt herpipe vinp vinn refp refn ibias clk b1hi b1lo b2hi b2lo b3hi b3lo
+ b4hi b4lo fhi fmid flo vdd vss

* clocks and bias
xclk  clk p1 p1b p1e p1eb p2 p2b p2e p2eb latch1 latch2 vdd vss        clockgen
xbias ibias refp refn vcm vcmi tap50 tap55 tap65 tap70
+     ib1 ib2 ib3 ib4 vdd vss                                         bias

* pipeline
* stages 2 and 4 sample in p2 and amplify in p1, so their phase ports swap
xs1 vinp vinn r1p r1n b1hi b1lo p1 p1b p1e p1eb p2 p2b latch1
+   refp refn vcm vcmi tap65 tap55 ib1 vdd vss                        stage1
xs2 r1p  r1n  r2p r2n b2hi b2lo p2 p2b p2e p2eb p1 p1b latch2
+   refp refn vcm vcmi tap65 tap55 ib2 vdd vss                        stage
xs3 r2p  r2n  r3p r3n b3hi b3lo p1 p1b p1e p1eb p2 p2b latch1
+   refp refn vcm vcmi tap65 tap55 ib3 vdd vss                        stage
xs4 r3p  r3n  r4p r4n b4hi b4lo p2 p2b p2e p2eb p1 p1b latch2
+   refp refn vcm vcmi tap65 tap55 ib4 vdd vss                        stage
xfl r4p  r4n  fhi fmid flo latch1 tap50 vcm tap70 vdd vss             flash

* estimated wire loads between blocks
* residues about 150 um, phases and latches about 400 um across four stages
cw_r1p  r1p    vss  15f
cw_r1n  r1n    vss  15f
cw_r2p  r2p    vss  15f
cw_r2n  r2n    vss  15f
cw_r3p  r3p    vss  15f
cw_r3n  r3n    vss  15f
cw_r4p  r4p    vss  15f
cw_r4n  r4n    vss  15f
cw_p1   p1     vss  40f
cw_p1b  p1b    vss  40f
cw_p1e  p1e    vss  40f
cw_p1eb p1eb   vss  40f
cw_p2   p2     vss  40f
cw_p2b  p2b    vss  40f
cw_p2e  p2e    vss  40f
cw_p2eb p2eb   vss  40f
cw_l1   latch1 vss  40f
cw_l2   latch2 vss  40f
cw_vcm  vcm    vss  40f
cw_vcmi vcmi   vss  40f

.ends herpipe
