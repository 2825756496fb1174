* ota_body.inc - stage 1 and its next stage at the ota bench's fixtures;
* used by ota.sp and ota_fixture.sp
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

.include benches/stage_start.inc

* reltol 1e-3: with ota1 and switches1 from their merged fingers, gmin and
* source stepping miss the operating point at slow_cold under reltol 1e-4,
* and reach it under 1e-3. At slow_hot, where both run, the least gain over
* the swing is 70.124 dB against 70.143 dB and the gain at zero output
* 72.261 dB under both (doc/design_review.rst, section 4).
.option reltol=1e-3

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
vdm    tp1f   tp1d   0
rtp1   tp1d   xs1.tp 1g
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
