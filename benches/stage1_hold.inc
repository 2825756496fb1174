* ============================================================================
* stage1_hold.inc  -  stage 1 and stage 2 with their phases held at DC
* ============================================================================
* The deck's control block sets the hold: in hold a stage 1 amplifies and
* stage 2 samples (stage 1 at full load), in hold b the reverse.

.include benches/blocks.inc
.include benches/probes.inc

* ============================================================================
* bench sources, each behind 50 ohm
* ============================================================================

vdd   vdd   0     {vdd}
.include benches/sources.inc

* stage-1 input at mid-scale: both comparators give D = 0
vinp  inps  0     0.6
rinp  inps  vinp  50
vinn  inns  0     0.6
rinn  inns  vinn  50

* phases at DC: set a drives stage 1, set b drives stage 2
vap1   ap1s   0 0
rap1   ap1s   ap1   50
vap1b  ap1bs  0 {vdd}
rap1b  ap1bs  ap1b  50
vap1e  ap1es  0 0
rap1e  ap1es  ap1e  50
vap1eb ap1ebs 0 {vdd}
rap1eb ap1ebs ap1eb 50
vap2   ap2s   0 {vdd}
rap2   ap2s   ap2   50
vap2b  ap2bs  0 0
rap2b  ap2bs  ap2b  50
valat  alats  0 {vdd}
ralat  alats  alat  50
vbp1   bp1s   0 {vdd}
rbp1   bp1s   bp1   50
vbp1b  bp1bs  0 0
rbp1b  bp1bs  bp1b  50
vbp1e  bp1es  0 {vdd}
rbp1e  bp1es  bp1e  50
vbp1eb bp1ebs 0 0
rbp1eb bp1ebs bp1eb 50
vbp2   bp2s   0 0
rbp2   bp2s   bp2   50
vbp2b  bp2bs  0 {vdd}
rbp2b  bp2bs  bp2b  50
vblat  blats  0 0
rblat  blats  blat  50

* ============================================================================
* stage 1, stage 2 and the sampling load of stage 3
* ============================================================================

xbias ibias refp refn vcm vcmi tap50 tap55 tap65 tap70
+     ib1 ib2 ib3 ib4 vdd 0                                      bias
xs1 vinp vinn r1p r1n b1hi b1lo ap1 ap1b ap1e ap1eb ap2 ap2b alat
+   refp refn vcm vcmi tap65 tap55 ib1 vdd 0                     stage1_probe
xs2 r1p  r1n  r2p r2n b2hi b2lo bp1 bp1b bp1e bp1eb bp2 bp2b blat
+   refp refn vcm vcmi tap65 tap55 ib2 vdd 0                     stage

cl_r2p r2p 0 165f
cl_r2n r2n 0 165f

* ib3 and ib4 end in OTA-like pMOS diodes
xd3 ib3 ib3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd4 ib4 ib4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* estimated wire loads, as in the lane
cw_r1p  r1p  0 15f
cw_r1n  r1n  0 15f
cw_r2p  r2p  0 15f
cw_r2n  r2n  0 15f
cw_vcm  vcm  0 40f
cw_vcmi vcmi 0 40f

* ============================================================================
* fixtures
* ============================================================================

* A latch held high has no decided DC solution, so the decision D = 0 is
* given through 50 ohm at the comparator outputs of the amplifying stage.
vdec0 dlo 0 0
vdec1 dhi 0 {vdd}
rq1h b1hi    dlo 50
rq1i xs1.hqb dhi 50
rq1l b1lo    dhi 50
rq1m xs1.lqb dlo 50
rq2h b2hi    dlo 1t
rq2i xs2.hqb dhi 1t
rq2l b2lo    dhi 1t
rq2m xs2.lqb dlo 1t

* summing nodes 1 Gohm to vcmi; cmc 1 Gohm to the level that the
* switched-capacitor loop keeps it at (output CM + vbc - vcm)
rtp1 xs1.tp vcmi 1g
rtn1 xs1.tn vcmi 1g
ecm1 cm1 0 vol='(v(r1p) + v(r1n))/2 + v(xs1.vbc) - v(vcm)'
rcm1 cm1 xs1.cmc 1g
rtp2 xs2.tp vcmi 1g
rtn2 xs2.tn vcmi 1g
ecm2 cm2 0 vol='(v(r2p) + v(r2n))/2 + v(xs2.vbc) - v(vcm)'
rcm2 cm2 xs2.cmc 1g

* The ladder starts near its levels: from zero the kit's resistor model
* runs past its vmax in gmin stepping at slow_cold, and the operating point
* then fails or comes only from the transient fallback.
.nodeset v(refp)=0.8 v(xbias.tap75)=0.75 v(tap70)=0.7 v(tap65)=0.65 v(vcm)=0.6
+        v(tap55)=0.55 v(tap50)=0.5 v(xbias.tap45)=0.45 v(refn)=0.4 v(vcmi)=0.3
.include benches/stage_start.inc
