ota1 fixture check: the ota bench's zero-output gain with every fixture resistor doubled
* ============================================================================
* ota_fixture.sp  -  one-time check that the 1 Gohm fixtures do not set the
* gain: zero_gain_2g_db here against zero_gain_2g_db of ota.sp (make ota-fixture)
* ============================================================================

.include benches/blocks.inc

.include benches/ota_body.inc

* ============================================================================
* run
* ============================================================================

.control
set num_threads=1
save r1p r1n r2p r2n xs1.cmc xs2.cmc xs1.tp xs1.tn
alter rtp1 = 2g
alter rtn1 = 2g
alter rcm1 = 2g
alter rcm2 = 2g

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
meas ac zero_gain_2g_db find adb at=1
meas ac ugf when adb=0
let ugf_mhz = ugf/1e6
echo "zero_gain_2g_db = $&zero_gain_2g_db"
echo "ugf_mhz = $&ugf_mhz"

.endc
.include benches/cpu.inc

.end
