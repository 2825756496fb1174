* herpipe power testbench: supply current of each block while converting
* ============================================================================
* power.sp  -  power by block at 15 MS/s, 7.148 MHz sine
* ============================================================================
* herpipe_blocks is the lane top with each block on a supply of its own, so
* a zero-volt source can read each one's current. Its instances and nets are
* those of spice/herpipe.sp.

.include spice/stage1.sp
.include spice/stage.sp
.include spice/flash.sp

.subckt herpipe_blocks vinp vinn refp refn ibias clk b1hi b1lo b2hi b2lo b3hi b3lo
+ b4hi b4lo fhi fmid flo vclk vbias v1 v2 v3 v4 vfl vss
xclk  clk p1 p1b p1e p1eb p2 p2b p2e p2eb latch1 latch2 vclk vss       clockgen
xbias ibias refp refn vcm vcmi tap50 tap55 tap65 tap70
+     ib1 ib2 ib3 ib4 vbias vss                                       bias
xs1 vinp vinn r1p r1n b1hi b1lo p1 p1b p1e p1eb p2 p2b latch1
+   refp refn vcm vcmi tap65 tap55 ib1 v1 vss                         stage1
xs2 r1p  r1n  r2p r2n b2hi b2lo p2 p2b p2e p2eb p1 p1b latch2
+   refp refn vcm vcmi tap65 tap55 ib2 v2 vss                         stage
xs3 r2p  r2n  r3p r3n b3hi b3lo p1 p1b p1e p1eb p2 p2b latch1
+   refp refn vcm vcmi tap65 tap55 ib3 v3 vss                         stage
xs4 r3p  r3n  r4p r4n b4hi b4lo p2 p2b p2e p2eb p1 p1b latch2
+   refp refn vcm vcmi tap65 tap55 ib4 v4 vss                         stage
xfl r4p  r4n  fhi fmid flo latch1 tap50 vcm tap70 vfl vss             flash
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
.ends herpipe_blocks

.param period       = {1/15e6}
.param signal_bin   = 61
.param samples      = 128
.param first_sample = 7
.param periods      = 8
.param fin          = {signal_bin/samples/period}
.param amplitude    = {0.2*pwr(10, -0.5/20)}
.param tstop        = {(first_sample + periods + 1)*period}

vdd   vdd   0     {vdd}
.param clock_delay = 0
.include benches/clock.inc
vinp  inps  0     sin(0.6 {amplitude} {fin})
vinn  inns  0     sin(0.6 {-amplitude} {fin})

.include benches/sources.inc

rclk  clks  clk   50
rinp  inps  vinp  50
rinn  inns  vinn  50

* one zero-volt source a block; its current flows from vdd into the block
vmclk  vdd vclk  0
vmbias vdd vbias 0
vms1   vdd v1    0
vms2   vdd v2    0
vms3   vdd v3    0
vms4   vdd v4    0
vmfl   vdd vfl   0

xadc vinp vinn refp refn ibias clk b1hi b1lo b2hi b2lo b3hi b3lo b4hi b4lo
+    fhi fmid flo vclk vbias v1 v2 v3 v4 vfl 0 herpipe_blocks

* the raw bits' flip-flop loads, on the main supply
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

.include benches/lane_start.inc

* ============================================================================
* run
* ============================================================================

.csparam period       = {period}
.csparam first_sample = {first_sample}
.csparam periods      = {periods}
.csparam vsupply      = {vdd}

.include benches/transient.inc
.tran {period/8} {tstop} 0 0.1n

.control
set num_threads=1
run
let t_from = (first_sample + 1)*period
let t_to   = (first_sample + 1 + periods)*period
foreach block vmclk vmbias vms1 vms2 vms3 vms4 vmfl vdd vrefp vrefn
  meas tran i_{$block} avg i($block) from=$&t_from to=$&t_to
end
meas tran vbias avg v(ibs) from=$&t_from to=$&t_to
let clockgen_mw = 1e3*vsupply*i_vmclk
let bias_mw     = 1e3*vsupply*i_vmbias
let stage1_mw   = 1e3*vsupply*i_vms1
let stage2_mw   = 1e3*vsupply*i_vms2
let stage3_mw   = 1e3*vsupply*i_vms3
let stage4_mw   = 1e3*vsupply*i_vms4
let flash_mw    = 1e3*vsupply*i_vmfl
let supply_mw   = -1e3*vsupply*i_vdd
let references_mw = 1e3*(-0.8*i_vrefp - 0.4*i_vrefn + 20e-6*vbias)
let power_mw    = supply_mw + references_mw
echo "clockgen_mw = $&clockgen_mw"
echo "bias_mw = $&bias_mw"
echo "stage1_mw = $&stage1_mw"
echo "stage2_mw = $&stage2_mw"
echo "stage3_mw = $&stage3_mw"
echo "stage4_mw = $&stage4_mw"
echo "flash_mw = $&flash_mw"
echo "supply_mw = $&supply_mw"
echo "references_mw = $&references_mw"
echo "power_mw = $&power_mw"
.endc
.include benches/cpu.inc

.end
