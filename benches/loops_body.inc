* ============================================================================
* loops_body.inc  -  the lane held in each phase, with every loop opened
* ============================================================================
* The lane is held with its phases at DC and each loop is opened by
* Middlebrook's double injection (voltage, then current) at the amplifier
* outputs: differential injection for the MDAC loop, common injection for
* the common-mode loop.
*   hold a: stages 1 and 3 amplify, 2 and 4 sample (p2 of stage 1)
*   hold b: stages 2 and 4 amplify, 1 and 3 sample (p1 of stage 1)
*   hold c: stages 1 and 2 both amplify, stage 1 without its sampling load
* Summing nodes and cmc have no DC path while held, so each has a 1 Gohm
* fixture.

.include spice/stage1.sp
.include spice/stage.sp
.include spice/flash.sp
.include benches/probes.inc

* ============================================================================
* bench sources, each behind 50 ohm
* ============================================================================

vdd   vdd   0     {vdd}
.include benches/sources.inc

* lane input at mid-scale: every stage decides D = 0
vinp  inps  0     0.6
rinp  inps  vinp  50
vinn  inns  0     0.6
rinn  inns  vinn  50

* phases at DC: set a drives stages 1 and 3, set b drives stages 2 and 4,
* each net as the clock generator names it; values are set per hold below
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
* lane, wired as herpipe.sp
* ============================================================================

xbias ibias refp refn vcm vcmi tap50 tap55 tap65 tap70
+     ib1 ib2 ib3 ib4 vdd 0                                      bias
xs1 vinp vinn r1p r1n b1hi b1lo ap1 ap1b ap1e ap1eb ap2 ap2b alat
+   refp refn vcm vcmi tap65 tap55 ib1 vdd 0                     stage1_probe
xs2 r1p  r1n  r2p r2n b2hi b2lo bp1 bp1b bp1e bp1eb bp2 bp2b blat
+   refp refn vcm vcmi tap65 tap55 ib2 vdd 0                     stage_probe
xs3 r2p  r2n  r3p r3n b3hi b3lo ap1 ap1b ap1e ap1eb ap2 ap2b alat
+   refp refn vcm vcmi tap65 tap55 ib3 vdd 0                     stage_probe
xs4 r3p  r3n  r4p r4n b4hi b4lo bp1 bp1b bp1e bp1eb bp2 bp2b blat
+   refp refn vcm vcmi tap65 tap55 ib4 vdd 0                     stage_probe
xfl r4p  r4n  fhi fmid flo alat tap50 vcm tap70 vdd 0            flash

* estimated wire loads, as in the lane
cw_r1p  r1p  0 15f
cw_r1n  r1n  0 15f
cw_r2p  r2p  0 15f
cw_r2n  r2n  0 15f
cw_r3p  r3p  0 15f
cw_r3n  r3n  0 15f
cw_r4p  r4p  0 15f
cw_r4n  r4n  0 15f
cw_vcm  vcm  0 40f
cw_vcmi vcmi 0 40f

* ============================================================================
* fixtures
* ============================================================================

* A latch held high has no decided DC solution, so the decision D = 0 is
* given through 50 ohm at the outputs of every stage that amplifies; the
* resistors of a sampling stage are set to 1 Tohm in each hold.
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
rq3h b3hi    dlo 50
rq3i xs3.hqb dhi 50
rq3l b3lo    dhi 50
rq3m xs3.lqb dlo 50
rq4h b4hi    dlo 1t
rq4i xs4.hqb dhi 1t
rq4l b4lo    dhi 1t
rq4m xs4.lqb dlo 1t
rqfh fhi       dlo 50
rqfi xfl.fhib  dhi 50
rqfm fmid      dlo 50
rqfn xfl.fmidb dhi 50
rqfl flo       dhi 50
rqfo xfl.flob  dlo 50

* Summing nodes: 1 Gohm to vcmi, where sampling leaves them.
* cmc: 1 Gohm to the level the switched-capacitor loop keeps it at,
* cmc - output CM = vbc - vcm, which closes each common-mode loop at DC.
rtp1 xs1.tp vcmi 1g
rtn1 xs1.tn vcmi 1g
ecm1 cm1 0 vol='(v(r1p) + v(r1n))/2 + v(xs1.vbc) - v(vcm)'
rcm1 cm1 xs1.cmc 1g
rtp2 xs2.tp vcmi 1g
rtn2 xs2.tn vcmi 1g
ecm2 cm2 0 vol='(v(r2p) + v(r2n))/2 + v(xs2.vbc) - v(vcm)'
rcm2 cm2 xs2.cmc 1g
rtp3 xs3.tp vcmi 1g
rtn3 xs3.tn vcmi 1g
ecm3 cm3 0 vol='(v(r3p) + v(r3n))/2 + v(xs3.vbc) - v(vcm)'
rcm3 cm3 xs3.cmc 1g
rtp4 xs4.tp vcmi 1g
rtn4 xs4.tn vcmi 1g
ecm4 cm4 0 vol='(v(r4p) + v(r4n))/2 + v(xs4.vbc) - v(vcm)'
rcm4 cm4 xs4.cmc 1g

* starting guesses for the operating point
.nodeset v(xs1.cmc)=0.36 v(xs2.cmc)=0.44 v(xs3.cmc)=0.44 v(xs4.cmc)=0.44
+        v(r1p)=0.6 v(r1n)=0.6 v(r2p)=0.6 v(r2n)=0.6
+        v(r3p)=0.6 v(r3n)=0.6 v(r4p)=0.6 v(r4n)=0.6
* The ladder and the replica outputs start near their levels: from zero the
* kit's resistor model runs past its vmax in gmin stepping at slow_cold, and
* the operating point then fails or comes only from the transient fallback.
.nodeset v(refp)=0.8 v(xbias.tap75)=0.75 v(tap70)=0.7 v(tap65)=0.65 v(vcm)=0.6
+        v(tap55)=0.55 v(tap50)=0.5 v(xbias.tap45)=0.45 v(refn)=0.4 v(vcmi)=0.3
+        v(xs1.vbc)=0.36 v(xs2.vbc)=0.44 v(xs3.vbc)=0.44 v(xs4.vbc)=0.44
* each OTA's bias legs and replica between their levels at typical and
* slow_cold (operating points of loops_stage1, hold a)
.nodeset v(xs1.xota.br)=0.35 v(xs1.xota.ar)=0.24 v(xs1.xota.tr)=0.9 v(xs1.xota.vpcr)=0.6 v(xs1.xota.vpc)=0.6
+        v(xs1.xota.ap)=0.26 v(xs1.xota.an)=0.26 v(xs1.xota.bp)=0.55 v(xs1.xota.bn)=0.55 v(xs1.xota.tail)=0.78
+        v(xs1.xota.vn3)=0.45 v(xs1.xota.vn9)=0.62 v(xs1.xota.vp4)=0.46
.nodeset v(xs2.xota.br)=0.44 v(xs2.xota.ar)=0.25 v(xs2.xota.tr)=0.85 v(xs2.xota.vpcr)=0.6 v(xs2.xota.vpc)=0.6
+        v(xs2.xota.ap)=0.25 v(xs2.xota.an)=0.25 v(xs2.xota.bp)=0.55 v(xs2.xota.bn)=0.55 v(xs2.xota.tail)=0.78
+        v(xs2.xota.vn3)=0.48 v(xs2.xota.vn9)=0.62 v(xs2.xota.vp4)=0.47
.nodeset v(xs3.xota.br)=0.44 v(xs3.xota.ar)=0.25 v(xs3.xota.tr)=0.85 v(xs3.xota.vpcr)=0.6 v(xs3.xota.vpc)=0.6
+        v(xs3.xota.ap)=0.25 v(xs3.xota.an)=0.25 v(xs3.xota.bp)=0.55 v(xs3.xota.bn)=0.55 v(xs3.xota.tail)=0.78
+        v(xs3.xota.vn3)=0.48 v(xs3.xota.vn9)=0.62 v(xs3.xota.vp4)=0.47
.nodeset v(xs4.xota.br)=0.44 v(xs4.xota.ar)=0.25 v(xs4.xota.tr)=0.85 v(xs4.xota.vpcr)=0.6 v(xs4.xota.vpc)=0.6
+        v(xs4.xota.ap)=0.25 v(xs4.xota.an)=0.25 v(xs4.xota.bp)=0.55 v(xs4.xota.bn)=0.55 v(xs4.xota.tail)=0.78
+        v(xs4.xota.vn3)=0.48 v(xs4.xota.vn9)=0.62 v(xs4.xota.vp4)=0.47

* ============================================================================
* run
* ============================================================================

.csparam vsupply    = {vdd}
.csparam full_check = {full_check}

.control
set num_threads=1
* When gmin and source stepping fail, ngspice's last fallback is a transient
* from power-up, 10 us long by default. A loop with too little margin rings
* through all of it (over 30 minutes at fast_cold with Ck at a tenth), so it
* is bounded at 100 ns in 1 ns steps. The four rows' figures at fast_cold
* are unchanged by this bound.
optran 1 1 1 1n 100n 0
set loopsweep = ( dec 20 1e5 1e10 )
let supply = vsupply
set vsup = "$&supply"

* The full check adds the fixtures doubled and a hold with stages 1 and 2
* both amplifying (R2's comparison); the row runs leave them out.

* ----------------------------------------------------------------------------
* the holds; each block below runs once per fixture value
* ----------------------------------------------------------------------------
* Each loop is opened alone, injecting differentially (MDAC loop) or in
* common (CMFB loop) into one stage at a time. Injecting into every stage
* at once moved stage 1's CMFB margin by 0.6 degrees through the shared
* vcm and vcmi lines. For stage $pr, p side:
*   voltage run: Tv = -v(oap)/v(outp), with v(outp) = v(oap) + 1
*   current run: Ti = i(vop)/(1 - i(vop)), the probe current into the
*                amplifier against the rest of the injected unit
*   T = (Tv Ti - 1)/(Tv + Ti + 2), margin = 180 + phase of T where |T| = 1

foreach fix 1g 2g
  strcmp same $fix 2g
  if $same = 0
    if full_check = 0
      continue
    end
  end
  alter rtp1 = $fix
  alter rtn1 = $fix
  alter rcm1 = $fix
  alter rtp2 = $fix
  alter rtn2 = $fix
  alter rcm2 = $fix
  alter rtp3 = $fix
  alter rtn3 = $fix
  alter rcm3 = $fix
  alter rtp4 = $fix
  alter rtn4 = $fix
  alter rcm4 = $fix

  foreach hold a b c
    strcmp same $hold c
    if $same = 0
      if full_check = 0
        continue
      end
    end
    * phases: in hold a stage 1 amplifies, in hold b it samples,
    * in hold c stages 1 and 2 both amplify
    strcmp same $hold a
    if $same = 0
      set amp = ( xs1 xs3 )
      set smp = ( xs2 xs4 )
      set seta = amplify
      set setb = sample
    end
    strcmp same $hold b
    if $same = 0
      set amp = ( xs2 xs4 )
      set smp = ( xs1 xs3 )
      set seta = sample
      set setb = amplify
    end
    strcmp same $hold c
    if $same = 0
      set amp = ( xs1 )
      set smp = ( )
      set seta = amplify
      set setb = amplify
    end
    strcmp same $fix 2g
    if $same = 0
      strcmp same $hold c
      if $same = 0
        continue
      end
    end
    strcmp same $seta amplify
    if $same = 0
      alter vap1 dc = 0
      alter vap1b dc = $vsup
      alter vap1e dc = 0
      alter vap1eb dc = $vsup
      alter vap2 dc = $vsup
      alter vap2b dc = 0
      alter valat dc = $vsup
      alter rq1h = 50
      alter rq1i = 50
      alter rq1l = 50
      alter rq1m = 50
      alter rq3h = 50
      alter rq3i = 50
      alter rq3l = 50
      alter rq3m = 50
    else
      alter vap1 dc = $vsup
      alter vap1b dc = 0
      alter vap1e dc = $vsup
      alter vap1eb dc = 0
      alter vap2 dc = 0
      alter vap2b dc = $vsup
      alter valat dc = 0
      alter rq1h = 1t
      alter rq1i = 1t
      alter rq1l = 1t
      alter rq1m = 1t
      alter rq3h = 1t
      alter rq3i = 1t
      alter rq3l = 1t
      alter rq3m = 1t
    end
    strcmp same $setb amplify
    if $same = 0
      alter vbp1 dc = 0
      alter vbp1b dc = $vsup
      alter vbp1e dc = 0
      alter vbp1eb dc = $vsup
      alter vbp2 dc = $vsup
      alter vbp2b dc = 0
      alter vblat dc = $vsup
      alter rq2h = 50
      alter rq2i = 50
      alter rq2l = 50
      alter rq2m = 50
      alter rq4h = 50
      alter rq4i = 50
      alter rq4l = 50
      alter rq4m = 50
    else
      alter vbp1 dc = $vsup
      alter vbp1b dc = 0
      alter vbp1e dc = $vsup
      alter vbp1eb dc = 0
      alter vbp2 dc = 0
      alter vbp2b dc = $vsup
      alter vblat dc = 0
      alter rq2h = 1t
      alter rq2i = 1t
      alter rq2l = 1t
      alter rq2m = 1t
      alter rq4h = 1t
      alter rq4i = 1t
      alter rq4l = 1t
      alter rq4m = 1t
    end

    op
    let ocm1 = (v(r1p) + v(r1n))/2
    let ocm2 = (v(r2p) + v(r2n))/2
    let ocm3 = (v(r3p) + v(r3n))/2
    let ocm4 = (v(r4p) + v(r4n))/2
    let occ1 = v(xs1.cmc)
    echo "hold {$hold}, fixtures {$fix}: output CM $&ocm1 $&ocm2 $&ocm3 $&ocm4 V, stage-1 cmc $&occ1 V"
    strcmp same $fix 1g
    if $same = 0
      set cm1_{$hold} = "$&ocm1"
      set cmc1_{$hold} = "$&occ1"
    end

    foreach pr $amp $smp
      set kinds = ( dm cm )
      foreach s $smp
        strcmp same $s $pr
        if $same = 0
          set kinds = ( cm )
        end
      end
      foreach kind $kinds
        strcmp same $kind dm
        if $same = 0
          set phn = 180
        else
          set phn = 0
        end
        alter @v.{$pr}.vop[acmag] = 1
        alter @v.{$pr}.von[acmag] = 1
        alter @v.{$pr}.von[acphase] = $phn
        ac $loopsweep
        set pa = $curplot
        alter @v.{$pr}.vop[acmag] = 0
        alter @v.{$pr}.von[acmag] = 0
        alter @i.{$pr}.iop[acmag] = 1
        alter @i.{$pr}.ion[acmag] = 1
        alter @i.{$pr}.ion[acphase] = $phn
        ac $loopsweep
        set pb = $curplot
        alter @i.{$pr}.iop[acmag] = 0
        alter @i.{$pr}.ion[acmag] = 0

        let x = {$pa}.v({$pr}.oap)
        let y = {$pb}.v.{$pr}.vop#branch
        let tv = -x/(x + 1)
        let ti = y/(1 - y)
        let t = (tv*ti - 1)/(tv + ti + 2)
        let tmag = mag(t)
        let tph = 180/pi*cph(t)
        * phase taken from its low-frequency value, within one turn
        let turn = 360*floor((tph[0] + 180)/360)
        let tdc = tmag[0]
        meas ac fc when tmag=1 fall=1
        meas ac phc find tph when tmag=1 fall=1
        let pm = 180 + phc - turn
        let fc_mhz = fc/1e6
        echo "loop {$pr}_{$kind}_{$hold}, fixtures {$fix}: T(0) $&tdc, crossover $&fc_mhz MHz, margin $&pm deg"
        set pm_{$pr}_{$kind}_{$hold}_{$fix} = "$&pm"
        set fc_{$pr}_{$kind}_{$hold}_{$fix} = "$&fc_mhz"
      end
    end
  end
end

* ----------------------------------------------------------------------------
* figures: the worst over the holds in which each loop runs
* ----------------------------------------------------------------------------
* stage 1's MDAC loop at full load is hold a, with stage 2 sampling
compose w values $pm_xs1_dm_a_1g
let s1dm_1g = vecmin(w)
compose w values $pm_xs1_cm_a_1g $pm_xs1_cm_b_1g
let s1cm_1g = vecmin(w)
compose w values $pm_xs2_dm_b_1g $pm_xs3_dm_a_1g $pm_xs4_dm_b_1g
let ldm_1g = vecmin(w)
compose w values $pm_xs2_cm_a_1g $pm_xs2_cm_b_1g $pm_xs3_cm_a_1g $pm_xs3_cm_b_1g $pm_xs4_cm_a_1g $pm_xs4_cm_b_1g
let lcm_1g = vecmin(w)

compose w values $fc_xs2_dm_b_1g $fc_xs3_dm_a_1g $fc_xs4_dm_b_1g
let later_crossover_mhz = vecmin(w)
let stage1_crossover_mhz = $fc_xs1_dm_a_1g
let stage1_pm_deg = s1dm_1g
let stage1_cmfb_pm_deg = s1cm_1g
let later_pm_deg = ldm_1g
let later_cmfb_pm_deg = lcm_1g

let stage1_output_cm_v = $cm1_a
let stage1_cmc_v = $cmc1_a
echo "stage1_pm_deg = $&stage1_pm_deg"
echo "stage1_crossover_mhz = $&stage1_crossover_mhz"
echo "stage1_cmfb_pm_deg = $&stage1_cmfb_pm_deg"
echo "later_pm_deg = $&later_pm_deg"
echo "later_crossover_mhz = $&later_crossover_mhz"
echo "later_cmfb_pm_deg = $&later_cmfb_pm_deg"
echo "stage1_output_cm_v = $&stage1_output_cm_v"
echo "stage1_cmc_v = $&stage1_cmc_v"

if full_check = 1
  * the same with every fixture doubled
  compose w values $pm_xs1_dm_a_2g
  let s1dm_2g = vecmin(w)
  compose w values $pm_xs1_cm_a_2g $pm_xs1_cm_b_2g
  let s1cm_2g = vecmin(w)
  compose w values $pm_xs2_dm_b_2g $pm_xs3_dm_a_2g $pm_xs4_dm_b_2g
  let ldm_2g = vecmin(w)
  compose w values $pm_xs2_cm_a_2g $pm_xs2_cm_b_2g $pm_xs3_cm_a_2g $pm_xs3_cm_b_2g $pm_xs4_cm_a_2g $pm_xs4_cm_b_2g
  let lcm_2g = vecmin(w)
  * the largest change of a figure when every fixture is doubled
  let d1 = abs(s1dm_1g - s1dm_2g)
  let d2 = abs(s1cm_1g - s1cm_2g)
  let d3 = abs(ldm_1g - ldm_2g)
  let d4 = abs(lcm_1g - lcm_2g)
  compose w values $&d1 $&d2 $&d3 $&d4
  let fixture_shift_deg = vecmax(w)

  let stage1_pm_stage2_amplifying_deg = $pm_xs1_dm_c_1g
  echo "stage1_pm_stage2_amplifying_deg = $&stage1_pm_stage2_amplifying_deg"
  echo "fixture_shift_deg = $&fixture_shift_deg"
end
.endc
.include benches/cpu.inc

.end
