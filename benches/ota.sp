ota1 testbench: differential DC gain with the CMFB closed, at full load
* ============================================================================
* ota.sp  -  stage-1 amplifier gain and unity-gain frequency
* ============================================================================

.include spice/stage1.sp
.include spice/stage.sp

* ============================================================================
* bench sources, each behind 50 ohm
* ============================================================================

vdd    vdd    0      {vdd}

vrefp  refps  0      0.8
rrefp  refps  refp   50
vrefn  refns  0      0.4
rrefn  refns  refn   50
vvcm   vcms   0      0.6
rvcm   vcms   vcm    50
vvcmi  vcmis  0      0.3
rvcmi  vcmis  vcmi   50
vth65  th65s  0      0.65
rth65  th65s  tap65  50
vth55  th55s  0      0.55
rth55  th55s  tap55  50
cvcm   vcm    0      10p
cvcmi  vcmi   0      10p
cth65  tap65  0      1p
cth55  tap55  0      1p

* 10 uA sunk out of each ib, as by the bias tree
iib1   ib1s   0      10u
rib1   ib1    ib1s   50
iib2   ib2s   0      10u
rib2   ib2    ib2s   50

* stage-1 input at zero, so both comparators give D = 0
vinp   inps   0      0.6
rinp   inps   vinp   50
vinn   inns   0      0.6
rinn   inns   vinn   50

* ----------------------------------------------------------------------------
* phases: three clock cycles, then held with p2 high
* ----------------------------------------------------------------------------
* Each source starts at its held level, so the operating point and the AC
* runs see p2 high and p1 low, and the transient clocks the CMFB before it
* comes back to the same hold at 233 ns.
vp1    p1s    0 pwl(0 0 1n 0 1.3n {vdd} 32n {vdd} 32.3n 0 67.7n 0 68n {vdd} 98.7n {vdd} 99n 0 134.3n 0 134.6n {vdd} 165.3n {vdd} 165.6n 0)
vp1b   p1bs   0 pwl(0 {vdd} 1n {vdd} 1.3n 0 32n 0 32.3n {vdd} 67.7n {vdd} 68n 0 98.7n 0 99n {vdd} 134.3n {vdd} 134.6n 0 165.3n 0 165.6n {vdd})
vp1e   p1es   0 pwl(0 0 1n 0 1.3n {vdd} 31.7n {vdd} 32n 0 67.7n 0 68n {vdd} 98.4n {vdd} 98.7n 0 134.3n 0 134.6n {vdd} 165n {vdd} 165.3n 0)
vp1eb  p1ebs  0 pwl(0 {vdd} 1n {vdd} 1.3n 0 31.7n 0 32n {vdd} 67.7n {vdd} 68n 0 98.4n 0 98.7n {vdd} 134.3n {vdd} 134.6n 0 165n 0 165.3n {vdd})
vp2    p2s    0 pwl(0 {vdd} 0.5n {vdd} 0.8n 0 34n 0 34.3n {vdd} 66.7n {vdd} 67n 0 100.7n 0 101n {vdd} 133.3n {vdd} 133.6n 0 167.3n 0 167.6n {vdd})
vp2b   p2bs   0 pwl(0 0 0.5n 0 0.8n {vdd} 34n {vdd} 34.3n 0 66.7n 0 67n {vdd} 100.7n {vdd} 101n 0 133.3n 0 133.6n {vdd} 167.3n {vdd} 167.6n 0)
vp2e   p2es   0 pwl(0 {vdd} 0.5n {vdd} 0.8n 0 34n 0 34.3n {vdd} 66.4n {vdd} 66.7n 0 100.7n 0 101n {vdd} 133n {vdd} 133.3n 0 167.3n 0 167.6n {vdd})
vp2eb  p2ebs  0 pwl(0 0 0.5n 0 0.8n {vdd} 34n {vdd} 34.3n 0 66.4n 0 66.7n {vdd} 100.7n {vdd} 101n 0 133n 0 133.3n {vdd} 167.3n {vdd} 167.6n 0)
vlat1  lat1s  0 pwl(0 {vdd} 0.5n {vdd} 0.8n 0 32n 0 32.3n {vdd} 66.7n {vdd} 67n 0 98.7n 0 99n {vdd} 133.3n {vdd} 133.6n 0 165.3n 0 165.6n {vdd})
vlat2  lat2s  0 pwl(0 0 32n 0 32.3n 0 66.4n 0 66.7n {vdd} 100.7n {vdd} 101n 0 133n 0 133.3n {vdd} 167.3n {vdd} 167.6n 0)
rp1    p1s    p1     50
rp1b   p1bs   p1b    50
rp1e   p1es   p1e    50
rp1eb  p1ebs  p1eb   50
rp2    p2s    p2     50
rp2b   p2bs   p2b    50
rp2e   p2es   p2e    50
rp2eb  p2ebs  p2eb   50
rlat1  lat1s  latch1 50
rlat2  lat2s  latch2 50

* ============================================================================
* stage 1 and its next stage
* ============================================================================

xs1 vinp vinn r1p r1n b1hi b1lo p1 p1b p1e p1eb p2 p2b latch1
+   refp refn vcm vcmi tap65 tap55 ib1 vdd 0                      stage1
xs2 r1p  r1n  r2p r2n b2hi b2lo p2 p2b p2e p2eb p1 p1b latch2
+   refp refn vcm vcmi tap65 tap55 ib2 vdd 0                      stage

cwr1p  r1p    0      15f
cwr1n  r1n    0      15f
cwr2p  r2p    0      15f
cwr2n  r2n    0      15f

* ============================================================================
* fixtures
* ============================================================================

* A latch held high has a metastable DC solution, so the stage-1 decision
* (D = 0) is held at the comparator outputs through 50 ohm.
vq1    q1s    0      0
rq1    q1s    b1hi   50
vq2    q2s    0      {vdd}
rq2    q2s    xs1.hqb 50
vq3    q3s    0      {vdd}
rq3    q3s    b1lo   50
vq4    q4s    0      0
rq4    q4s    xs1.lqb 50

* Summing nodes: 1 Gohm to their settled level, which also carries the AC
* drive. The loop through Cf is open at the frequencies where it acts.
vtp1   tp1f   0      0.3
rtp1   tp1f   xs1.tp 1g
vtn1   tn1f   0      0.3
rtn1   tn1f   xs1.tn 1g

* cmc: 1 Gohm to the output common mode less the settled voltage across the
* sensing capacitors, which keeps the CMFB closed at DC
ecm1   cm1a   0      vol='(v(r1p)+v(r1n))/2'
vcc1   cm1a   cm1f   0.2
rcm1   cm1f   xs1.cmc 1g
ecm2   cm2a   0      vol='(v(r2p)+v(r2n))/2'
vcc2   cm2a   cm2f   0.2
rcm2   cm2f   xs2.cmc 1g

* ============================================================================
* run
* ============================================================================

.control
set num_threads=1
save r1p r1n r2p r2n xs1.cmc xs2.cmc xs1.tp xs1.tn

* settle the CMFB and read the fixture levels at the end of the hold
tran 0.1n 260n
meas tran ocm1 avg v(r1p) from=250n to=260n
meas tran occ1 avg v(xs1.cmc) from=250n to=260n
meas tran ocm2 avg v(r2p) from=250n to=260n
meas tran occ2 avg v(xs2.cmc) from=250n to=260n
meas tran otp avg v(xs1.tp) from=250n to=260n
meas tran otn avg v(xs1.tn) from=250n to=260n
let vcc1_set = ocm1 - occ1
let vcc2_set = ocm2 - occ2
let vsum_set = (otp + otn)/2
alter vcc1 dc = vcc1_set
alter vcc2 dc = vcc2_set
alter vtp1 dc = vsum_set
alter vtn1 dc = vsum_set

* differential drive on the summing nodes
alter vtn1 acmag = 0.5
alter vtp1 acmag = 0.5
alter vtp1 acphase = 180

op
let output_cm = (v(r1p) + v(r1n))/2
let cmc = v(xs1.cmc)
echo "output_cm_v = $&output_cm"
echo "cmc_v = $&cmc"
ac dec 20 1 1e10
let again = (v(r1p) - v(r1n))/(v(xs1.tn) - v(xs1.tp))
let adb = db(again)
meas ac gain_db find adb at=1
meas ac ugf when adb=0
let ugf_mhz = ugf/1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"

* again with every fixture resistor doubled
alter rtp1 = 2g
alter rtn1 = 2g
alter rcm1 = 2g
alter rcm2 = 2g
op
let output_cm = (v(r1p) + v(r1n))/2
echo "output_cm_v = $&output_cm"
ac dec 20 1 1e10
let again = (v(r1p) - v(r1n))/(v(xs1.tn) - v(xs1.tp))
let adb = db(again)
meas ac gain_db find adb at=1
meas ac ugf when adb=0
let ugf_mhz = ugf/1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
