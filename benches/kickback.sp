herpipe kickback check: the residue each stage samples, with and without its comparators
* ============================================================================
* kickback.sp  -  stage 1 and stage 2 sampled values against comparator kick
* ============================================================================
* Three runs of the same 7.15 MHz input: every comparator in place, stage 2's
* removed, stage 1's removed. A stage without comparators selects no
* reference, which changes its own residue but not what it samples.

.param period = {1/15e6}
.param fin    = {61/128/period}
.param tstop  = {10*period}
.param kick1  = 1
.param kick2  = 1

vdd   vdd   0     {vdd}
.param clock_delay = 0
.include benches/clock.inc
vinp  inps  0     sin(0.6 0.19 {fin})
vinn  inns  0     sin(0.6 -0.19 {fin})

* ============================================================================
* stages whose comparators can be left out
* ============================================================================

.subckt stage1_kick vinp vinn outp outn bhi blo p1 p1b p1e p1eb p2 p2b latch
+ refp refn vcm vcmi thp thn ib vdd vss
xota  tn tp outp outn cmc vbc ib vdd vss                         ota1
xcmfb outp outn cmc vcm vbc p1 p1b p2 p2b vdd vss                cmfb1
xsw   vinp vinn bsp bsn bfp bfn tp tn outp outn refp refn vcm vcmi
+     bhi hqb blo lqb p1 p1b p1e p1eb p2 p2b vdd vss             switches1
xcap  bsp bsn bfp bfn tp tn vss                                  caps1
.if (kick1 == 1)
xchi  vinp vinn thp thn latch bhi hqb vdd vss                    comparator
xclo  vinp vinn thn thp latch blo lqb vdd vss                    comparator
.else
rhi bhi vss 1meg
rhb hqb vss 1meg
rlo blo vss 1meg
rlb lqb vss 1meg
.endif
.ends stage1_kick

.subckt stage_kick vinp vinn outp outn bhi blo p1 p1b p1e p1eb p2 p2b latch
+ refp refn vcm vcmi thp thn ib vdd vss
xota  tn tp outp outn cmc vbc ib vdd vss                         ota2
xcmfb outp outn cmc vcm vbc p1 p1b p2 p2b vdd vss                cmfb2
xsw   vinp vinn bsp bsn bfp bfn tp tn outp outn refp refn vcm vcmi
+     bhi hqb blo lqb p1 p1b p1e p1eb p2 p2b vdd vss             switches2
xcap  bsp bsn bfp bfn tp tn vss                                  caps2
.if (kick2 == 1)
xchi  vinp vinn thp thn latch bhi hqb vdd vss                    comparator
xclo  vinp vinn thn thp latch blo lqb vdd vss                    comparator
.else
rhi bhi vss 1meg
rhb hqb vss 1meg
rlo blo vss 1meg
rlb lqb vss 1meg
.endif
.ends stage_kick

.include benches/stage1_bench.inc

xs1 vinp vinn r1p r1n b1hi b1lo p1 p1b p1e p1eb p2 p2b latch1
+   refp refn vcm vcmi tap65 tap55 ib1 vdd 0                          stage1_kick
xs2 r1p  r1n  r2p r2n b2hi b2lo p2 p2b p2e p2eb p1 p1b latch2
+   refp refn vcm vcmi tap65 tap55 ib2 vdd 0                          stage_kick

* ============================================================================
* run
* ============================================================================

.csparam period  = {period}
.csparam vsupply = {vdd}

.include benches/transient.inc
.tran {period/8} {tstop} 0 0.1n

.control
let half = vsupply/2
foreach run all without2 without1
  strcmp same $run without2
  if $same = 0
    alterparam kick2 = 0
    reset
  end
  strcmp same $run without1
  if $same = 0
    alterparam kick2 = 1
    alterparam kick1 = 0
    reset
  end
  run
  set plot_{$run} = $curplot
  * what stage 1 holds as p1e opens its top plates, and stage 2 as p2e does
  let t1 = vector(8)
  let t2 = vector(8)
  let s1_{$run} = vector(8)
  let s2_{$run} = vector(8)
  let k = 0
  while k < 8
    let from = (k + 1.5)*period
    meas tran tf1 when v(p1e)=$&half fall=1 from=$&from
    meas tran tf2 when v(p2e)=$&half fall=1 from=$&from
    let at1 = tf1 - 0.1n
    let at2 = tf2 - 0.1n
    meas tran in_p find v(vinp) at=$&at1
    meas tran in_n find v(vinn) at=$&at1
    meas tran r_p find v(r1p) at=$&at2
    meas tran r_n find v(r1n) at=$&at2
    let s1_{$run}[k] = in_p - in_n
    let s2_{$run}[k] = r_p - r_n
    let k = k + 1
  end
end
let kick1 = abs({$plot_all}.s1_all - {$plot_without1}.s1_without1)
let kick2 = abs({$plot_all}.s2_all - {$plot_without2}.s2_without2)
let stage1_kick_mv = 1e3*vecmax(kick1)
let stage2_kick_mv = 1e3*vecmax(kick2)
echo "stage1_kick_mv = $&stage1_kick_mv"
echo "stage2_kick_mv = $&stage2_kick_mv"
.endc
.include benches/cpu.inc

.end
