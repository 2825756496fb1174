clockgen testbench: phase timing, non-overlap, latch clocks, edges, power
* ============================================================================
* clockgen.sp  -  clock generator timing and power testbench
* ============================================================================

.param period = {1/15e6}

* ============================================================================
* bench sources
* ============================================================================

* the comparator loads get their own supply, so power_uw is the generator's
vdd   vdd   0     {vdd}
vddc  vddc  0     {vdd}

vclk  clks  0     pulse(0 {vdd} {period} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk  clks  clk   50

* ============================================================================
* generator and the lane's loads
* ============================================================================

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb latch1 latch2 vdd 0 clockgen

* switch gates of four stages plus 40 fF of wire on each phase
cp1    p1    0  0.34p
cp1b   p1b   0  0.34p
cp2    p2    0  0.34p
cp2b   p2b   0  0.34p
cp1e   p1e   0  0.19p
cp1eb  p1eb  0  0.19p
cp2e   p2e   0  0.19p
cp2eb  p2eb  0  0.19p
cl1    latch1 0 40f
cl2    latch2 0 40f

* comparators on latch1 (stages 1 and 3, flash) and latch2 (stages 2 and 4)
vinp  inp  0  0.61
vinn  inn  0  0.59
vthp  thp  0  0.65
vthn  thn  0  0.55
xc01  inp inn thp thn latch1 q01 qb01 vddc 0 comparator
xc02  inp inn thn thp latch1 q02 qb02 vddc 0 comparator
xc03  inp inn thp thn latch1 q03 qb03 vddc 0 comparator
xc04  inp inn thn thp latch1 q04 qb04 vddc 0 comparator
xc05  inp inn thp thn latch1 q05 qb05 vddc 0 comparator
xc06  inp inn thn thp latch1 q06 qb06 vddc 0 comparator
xc07  inp inn thp thn latch1 q07 qb07 vddc 0 comparator
xc08  inp inn thp thn latch2 q08 qb08 vddc 0 comparator
xc09  inp inn thn thp latch2 q09 qb09 vddc 0 comparator
xc10  inp inn thp thn latch2 q10 qb10 vddc 0 comparator
xc11  inp inn thn thp latch2 q11 qb11 vddc 0 comparator

* ============================================================================
* settled state
* ============================================================================

* Start at the end of a cycle, clk low and p2 high. Without it the operating
* point does not converge at slow_cold, because the two phases form a loop.
* These are nodesets rather than .ic, so no driver is held against its output.
.nodeset v(p1)=0 v(p2)={vdd}

.csparam period = {period}

* ============================================================================
* run and measures
* ============================================================================

.control
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)
+    v(latch1) v(latch2) v(xdut.p1_off1) v(xdut.p2_off1) i(vdd)
let tstop = 4.5*period
tran 20p $&tstop

let vs  = v(vdd)[0]
let vh  = vs/2
let vlo = 0.1*vs
let vhi = 0.9*vs
let t0  = 3*period - 1n

* edges of the fourth cycle, at half supply
meas tran tp1r  when v(p1)=vh     rise=1 td=$&t0
meas tran tp1ef when v(p1e)=vh    fall=1 td=$&tp1r
meas tran tp1f  when v(p1)=vh     fall=1 td=$&tp1r
meas tran tp2r  when v(p2)=vh     rise=1 td=$&tp1r
meas tran tp2ef when v(p2e)=vh    fall=1 td=$&tp2r
meas tran tp2f  when v(p2)=vh     fall=1 td=$&tp2r
meas tran tp1r2 when v(p1)=vh     rise=1 td=$&tp2f
meas tran tl1r  when v(latch1)=vh rise=1 td=$&tp1r
meas tran tl1f  when v(latch1)=vh fall=1 td=$&tl1r
meas tran tl2f  when v(latch2)=vh fall=1 td=$&tp1r
meas tran tl2r  when v(latch2)=vh rise=1 td=$&tp2r

* non-overlap at 10 % of the swing, nMOS gates and pMOS gates
meas tran to1f  when v(p1)=vlo    fall=1 td=$&tp1r
meas tran to2r  when v(p2)=vlo    rise=1 td=$&tp1r
meas tran to2f  when v(p2)=vlo    fall=1 td=$&tp2r
meas tran to1r  when v(p1)=vlo    rise=1 td=$&tp2f
meas tran tb1r  when v(p1b)=vhi   rise=1 td=$&tp1r
meas tran tb2f  when v(p2b)=vhi   fall=1 td=$&tp1r
meas tran tb2r  when v(p2b)=vhi   rise=1 td=$&tp2r
meas tran tb1f  when v(p1b)=vhi   fall=1 td=$&tp2f

let p1e_to_p2_ns      = (tp2r - tp1ef)*1e9
let p2e_to_p1_ns      = (tp1r2 - tp2ef)*1e9
let p1_early_ns       = (tp1f - tp1ef)*1e9
let p2_early_ns       = (tp2f - tp2ef)*1e9
let p1_to_p2_ns       = (tp2r - tp1f)*1e9
let p2_to_p1_ns       = (tp1r2 - tp2f)*1e9
let p1_high_ns        = (tp1f - tp1r)*1e9
let p2_high_ns        = (tp2f - tp2r)*1e9
let latch1_lag_ns     = (tl1r - tp1ef)*1e9
let latch2_lag_ns     = (tl2r - tp2ef)*1e9
let latch1_to_p2_ns   = (tp2r - tl1r)*1e9
let latch2_to_p1_ns   = (tp1r2 - tl2r)*1e9
let latch1_hold_ns    = (tl1f - tp2f)*1e9
let latch2_hold_ns    = (tl2f - tp1f)*1e9
let latch1_release_ns = (tl1f - tp1r2)*1e9
let latch2_release_ns = (tl2f - tp2r)*1e9

let nonoverlap_ns = (to2r - to1f)*1e9
if (to1r - to2f)*1e9 < nonoverlap_ns
  let nonoverlap_ns = (to1r - to2f)*1e9
end
if (tb2f - tb1r)*1e9 < nonoverlap_ns
  let nonoverlap_ns = (tb2f - tb1r)*1e9
end
if (tb1f - tb2r)*1e9 < nonoverlap_ns
  let nonoverlap_ns = (tb1f - tb2r)*1e9
end

* slowest 10-90 % edge of any output
let edge_worst = 0
foreach node p1 p1b p1e p1eb p2 p2b p2e p2eb latch1 latch2
  meas tran trise trig v($node) val=$&vlo rise=1 td=$&t0 targ v($node) val=$&vhi rise=1 td=$&t0
  meas tran tfall trig v($node) val=$&vhi fall=1 td=$&t0 targ v($node) val=$&vlo fall=1 td=$&t0
  if trise > edge_worst
    let edge_worst = trise
  end
  if tfall > edge_worst
    let edge_worst = tfall
  end
end
let edge_worst_ns = edge_worst*1e9

* furthest swing of the gap nodes past the rails
meas tran off1_low  min v(xdut.p1_off1) from=$&t0
meas tran off1_high max v(xdut.p1_off1) from=$&t0
meas tran off2_low  min v(xdut.p2_off1) from=$&t0
meas tran off2_high max v(xdut.p2_off1) from=$&t0
let gap_overshoot_v = -off1_low
if -off2_low > gap_overshoot_v
  let gap_overshoot_v = -off2_low
end
if off1_high - vs > gap_overshoot_v
  let gap_overshoot_v = off1_high - vs
end
if off2_high - vs > gap_overshoot_v
  let gap_overshoot_v = off2_high - vs
end

* supply power over two whole cycles
let t1 = 2*period
let t2 = 4*period
meas tran iavg avg i(vdd) from=$&t1 to=$&t2
let power_uw = -iavg*vs*1e6

echo "p1e_to_p2_ns = $&p1e_to_p2_ns"
echo "p2e_to_p1_ns = $&p2e_to_p1_ns"
echo "p1_early_ns = $&p1_early_ns"
echo "p2_early_ns = $&p2_early_ns"
echo "p1_to_p2_ns = $&p1_to_p2_ns"
echo "p2_to_p1_ns = $&p2_to_p1_ns"
echo "p1_high_ns = $&p1_high_ns"
echo "p2_high_ns = $&p2_high_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "latch1_lag_ns = $&latch1_lag_ns"
echo "latch2_lag_ns = $&latch2_lag_ns"
echo "latch1_to_p2_ns = $&latch1_to_p2_ns"
echo "latch2_to_p1_ns = $&latch2_to_p1_ns"
echo "latch1_hold_ns = $&latch1_hold_ns"
echo "latch2_hold_ns = $&latch2_hold_ns"
echo "latch1_release_ns = $&latch1_release_ns"
echo "latch2_release_ns = $&latch2_release_ns"
echo "edge_worst_ns = $&edge_worst_ns"
echo "gap_overshoot_v = $&gap_overshoot_v"
echo "power_uw = $&power_uw"
.endc

.end
