herpipe stage-1 loop-gain testbench: MDAC and common-mode loop margins at full load
* ============================================================================
* loops_stage1.sp  -  stage-1 loop margins with stage 2 as load
* ============================================================================
* Stage 1 and its next stage are held with their phases at DC, and each loop
* is opened by Middlebrook's double injection (voltage, then current) at the
* amplifier outputs, as in loops.sp.
*   hold a: stage 1 amplifies, stage 2 samples (full load)
*   hold b: stage 1 samples, stage 2 amplifies

.include benches/stage1_hold.inc

* ============================================================================
* run
* ============================================================================

.csparam vsupply = {vdd}

.control
* As in loops.sp: should gmin and source stepping fail, the transient
* fallback is bounded at 100 ns in 1 ns steps, so that a loop that rings
* (Ck at a tenth) does not run the default 10 us.
optran 1 1 1 1n 100n 0
set loopsweep = ( dec 20 1e5 1e10 )
let supply = vsupply
set vsup = "$&supply"

* For a loop of kind dm (differential) or cm (common), p side:
*   voltage run: Tv = -v(oap)/v(outp), with v(outp) = v(oap) + 1
*   current run: Ti = i(vop)/(1 - i(vop))
*   T = (Tv Ti - 1)/(Tv + Ti + 2), margin = 180 + phase of T where |T| = 1

foreach hold a b
  strcmp same $hold a
  if $same = 0
    set kinds = ( dm cm )
    alter vap1 dc = 0
    alter vap1b dc = $vsup
    alter vap1e dc = 0
    alter vap1eb dc = $vsup
    alter vap2 dc = $vsup
    alter vap2b dc = 0
    alter valat dc = $vsup
    alter vbp1 dc = $vsup
    alter vbp1b dc = 0
    alter vbp1e dc = $vsup
    alter vbp1eb dc = 0
    alter vbp2 dc = 0
    alter vbp2b dc = $vsup
    alter vblat dc = 0
    alter rq1h = 50
    alter rq1i = 50
    alter rq1l = 50
    alter rq1m = 50
    alter rq2h = 1t
    alter rq2i = 1t
    alter rq2l = 1t
    alter rq2m = 1t
  else
    set kinds = ( cm )
    alter vap1 dc = $vsup
    alter vap1b dc = 0
    alter vap1e dc = $vsup
    alter vap1eb dc = 0
    alter vap2 dc = 0
    alter vap2b dc = $vsup
    alter valat dc = 0
    alter vbp1 dc = 0
    alter vbp1b dc = $vsup
    alter vbp1e dc = 0
    alter vbp1eb dc = $vsup
    alter vbp2 dc = $vsup
    alter vbp2b dc = 0
    alter vblat dc = $vsup
    alter rq1h = 1t
    alter rq1i = 1t
    alter rq1l = 1t
    alter rq1m = 1t
    alter rq2h = 50
    alter rq2i = 50
    alter rq2l = 50
    alter rq2m = 50
  end

  op
  let ocm1 = (v(r1p) + v(r1n))/2
  let occ1 = v(xs1.cmc)
  echo "hold {$hold}: stage-1 output CM $&ocm1 V, cmc $&occ1 V"
  set cm1_{$hold} = "$&ocm1"
  set cmc1_{$hold} = "$&occ1"

  foreach kind $kinds
    strcmp same $kind dm
    if $same = 0
      set phn = 180
    else
      set phn = 0
    end
    alter @v.xs1.vop[acmag] = 1
    alter @v.xs1.von[acmag] = 1
    alter @v.xs1.von[acphase] = $phn
    ac $loopsweep
    set pa = $curplot
    alter @v.xs1.vop[acmag] = 0
    alter @v.xs1.von[acmag] = 0
    alter @i.xs1.iop[acmag] = 1
    alter @i.xs1.ion[acmag] = 1
    alter @i.xs1.ion[acphase] = $phn
    ac $loopsweep
    set pb = $curplot
    alter @i.xs1.iop[acmag] = 0
    alter @i.xs1.ion[acmag] = 0

    let x = {$pa}.v(xs1.oap)
    let y = {$pb}.v.xs1.vop#branch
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
    echo "loop xs1_{$kind}_{$hold}: T(0) $&tdc, crossover $&fc_mhz MHz, margin $&pm deg"
    set pm_{$kind}_{$hold} = "$&pm"
    set fc_{$kind}_{$hold} = "$&fc_mhz"
    set loopfile = loop_{$kind}_{$hold}.txt
    wrdata $loopfile tmag tph
  end
end

* stage 1's MDAC loop at full load is hold a; its common-mode loop runs in both
let stage1_pm_deg = $pm_dm_a
let stage1_crossover_mhz = $fc_dm_a
compose w values $pm_cm_a $pm_cm_b
let stage1_cmfb_pm_deg = vecmin(w)
let stage1_output_cm_v = $cm1_a
let stage1_cmc_v = $cmc1_a
echo "stage1_pm_deg = $&stage1_pm_deg"
echo "stage1_crossover_mhz = $&stage1_crossover_mhz"
echo "stage1_cmfb_pm_deg = $&stage1_cmfb_pm_deg"
echo "stage1_output_cm_v = $&stage1_output_cm_v"
echo "stage1_cmc_v = $&stage1_cmc_v"
.endc
.include benches/cpu.inc

.end
