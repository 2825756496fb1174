herpipe start-up testbench: supply ramp from 0 V with arbitrary initial charge
* ============================================================================
* startup.sp  -  output common mode of every stage after power-up
* ============================================================================

.param period = {1/15e6}
.param ramp   = 1u
.param tcheck = 3u

* supply ramps from 0 V while the clock, references and bias already run
vdd   vdd   0     pwl(0 0 {ramp} {vdd})

* The clock starts a quarter period late, so tcheck (45 periods) falls in
* the middle of p2 and half a period later in the middle of p1. Each stage
* is read in its own amplify phase, because the output short of the
* sampling phase hides a common-mode error.
.param clock_delay = {period/4}
.include benches/clock.inc

* steady input at +Vref/4
vinp  inps  0     0.65
vinn  inns  0     0.55

.include benches/lane.inc
.include benches/transient.inc

* ============================================================================
* initial charge
* ============================================================================

* Each stage starts from a different wrong state: outputs at either rail
* or split across them, and the CMFB control node pushing the same way.
* Every other node starts at 0 V.
.ic v(xadc.r1p)=1.2   v(xadc.r1n)=1.2   v(xadc.xs1.cmc)=0
.ic v(xadc.r2p)=0     v(xadc.r2n)=0     v(xadc.xs2.cmc)=1.2
.ic v(xadc.r3p)=1.2   v(xadc.r3n)=0     v(xadc.xs3.cmc)=1.2
.ic v(xadc.r4p)=0     v(xadc.r4n)=1.2   v(xadc.xs4.cmc)=0

.csparam tcheck = {tcheck}
.csparam tlater = {tcheck + period/2}
.csparam tstop  = {tcheck + period/2 + 20n}
.csparam tstep  = {period/8}

* ============================================================================
* run and measures
* ============================================================================

.control
save v(vdd) v(xadc.vcm) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n)
+    v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n)
tran $&tstep $&tstop 0 0.1n uic

let cm1 = (v(xadc.r1p) + v(xadc.r1n))/2 - v(xadc.vcm)
let cm2 = (v(xadc.r2p) + v(xadc.r2n))/2 - v(xadc.vcm)
let cm3 = (v(xadc.r3p) + v(xadc.r3n))/2 - v(xadc.vcm)
let cm4 = (v(xadc.r4p) + v(xadc.r4n))/2 - v(xadc.vcm)
meas tran vcm_v  find v(xadc.vcm) at=$&tcheck
meas tran error1 find cm1 at=$&tcheck
meas tran error2 find cm2 at=$&tlater
meas tran error3 find cm3 at=$&tcheck
meas tran error4 find cm4 at=$&tlater

let stage1_cm_error_mv = error1*1e3
let stage2_cm_error_mv = error2*1e3
let stage3_cm_error_mv = error3*1e3
let stage4_cm_error_mv = error4*1e3
let cm_error_mv = 0
foreach error $&stage1_cm_error_mv $&stage2_cm_error_mv $&stage3_cm_error_mv $&stage4_cm_error_mv
  if abs($error) > cm_error_mv
    let cm_error_mv = abs($error)
  end
end

echo "vcm_v = $&vcm_v"
echo "stage1_cm_error_mv = $&stage1_cm_error_mv"
echo "stage2_cm_error_mv = $&stage2_cm_error_mv"
echo "stage3_cm_error_mv = $&stage3_cm_error_mv"
echo "stage4_cm_error_mv = $&stage4_cm_error_mv"
echo "cm_error_mv = $&cm_error_mv"

.endc
.include benches/cpu.inc

.end
