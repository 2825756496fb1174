ota1 testbench: differential DC gain with the CMFB closed, at full load
* ============================================================================
* ota.sp  -  stage-1 amplifier gain and unity-gain frequency
* ============================================================================

.include benches/blocks.inc

.include benches/ota_body.inc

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
meas ac zero_gain_db find adb at=1
meas ac ugf when adb=0
let ugf_mhz = ugf/1e6
echo "zero_gain_db = $&zero_gain_db"
echo "ugf_mhz = $&ugf_mhz"

* DC gain across the MDAC's swing: each output 0.2 V either side of its
* common mode, from the slope of a DC sweep of the differential input
alter vtn1 acmag = 0
alter vtp1 acmag = 0
dc vdm -4m 4m 20u
let vout = v(r1p) - v(r1n)
let vin = v(xs1.tn) - v(xs1.tp)
let slope = abs(deriv(vout)/deriv(vin))
meas dc at_low find slope when vout=-0.4
meas dc at_mid find slope when vout=0
meas dc at_high find slope when vout=0.4
let swing_low_db = db(at_low)
let swing_high_db = db(at_high)
let swing_mid_db = db(at_mid)
let gain_db = swing_mid_db
if swing_low_db < gain_db
  let gain_db = swing_low_db
end
if swing_high_db < gain_db
  let gain_db = swing_high_db
end
echo "swing_low_db = $&swing_low_db"
echo "swing_mid_db = $&swing_mid_db"
echo "swing_high_db = $&swing_high_db"
echo "gain_db = $&gain_db"

.endc
.include benches/cpu.inc

.end
