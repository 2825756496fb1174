bias testbench: ladder taps, vcmi, mirror currents, compliance and power
* ============================================================================
* bias.sp  -  bias tree and reference ladder DC testbench
* ============================================================================

* ============================================================================
* bench sources, each behind 50 ohm
* ============================================================================

vdd   vdd   0     {vdd}
vrefp refps 0     0.8
rrefp refps refp  50
vrefn refns 0     0.4
rrefn refns refn  50
iib   0     ibs   20u
rib   ibs   ibias 50

* ============================================================================
* block and its loads
* ============================================================================

xdut ibias refp refn vcm vcmi tap50 tap55 tap65 tap70 ib1 ib2 ib3 ib4 vdd 0 bias

* OTA bias inputs, the pMOS diode of ota1, each sensed by a 0 V source.
* vsense4 also shifts ib4 down for the compliance sweep.
xload1  load1 load1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xload2  load2 load2 vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xload3  load3 load3 vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xload4  load4 load4 vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
vsense1 load1 ib1   0
vsense2 load2 ib2   0
vsense3 load3 ib3   0
vsense4 load4 ib4   0

* ============================================================================
* operating point and measures
* ============================================================================

.control
op

let vs = v(vdd)
let vp = v(refp)
let vn = v(refn)
let span = vp - vn

* taps against their ratiometric values on the block's own refp and refn
let tap70_v = v(tap70)
let tap65_v = v(tap65)
let vcm_v   = v(vcm)
let tap55_v = v(tap55)
let tap50_v = v(tap50)
let tap70_error_mv = (v(tap70) - vn - 6/8*span)*1e3
let tap65_error_mv = (v(tap65) - vn - 5/8*span)*1e3
let vcm_error_mv   = (v(vcm)   - vn - 4/8*span)*1e3
let tap55_error_mv = (v(tap55) - vn - 3/8*span)*1e3
let tap50_error_mv = (v(tap50) - vn - 2/8*span)*1e3
let vcm_abs_error_mv = (v(vcm) - 0.6)*1e3

let ladder_ua      = -i(vrefp)*1e6
let ladder_kohm    = span/(-i(vrefp))/1e3
let refp_shift_mv  = (0.8 - vp)*1e3
let refn_shift_mv  = (vn - 0.4)*1e3
let vcmi_v         = v(vcmi)

let ib1_ua = i(vsense1)*1e6
let ib2_ua = i(vsense2)*1e6
let ib3_ua = i(vsense3)*1e6
let ib4_ua = i(vsense4)*1e6
let ib1_v  = v(ib1)
let ibias_v = v(ibias)
let ib_error_pct = 0
foreach current $&ib1_ua $&ib2_ua $&ib3_ua $&ib4_ua
  let error = abs($current - 10)*10
  if error > ib_error_pct
    let ib_error_pct = error
  end
end

* supply, bias source and references, less the four OTA load currents
let iblock = -i(vdd) - i(vsense1) - i(vsense2) - i(vsense3) - i(vsense4)
let power_uw = (vs*iblock + 20e-6*v(ibs) - 0.8*i(vrefp) - 0.4*i(vrefn))*1e6

echo "tap70_v = $&tap70_v"
echo "tap65_v = $&tap65_v"
echo "vcm_v = $&vcm_v"
echo "tap55_v = $&tap55_v"
echo "tap50_v = $&tap50_v"
echo "tap70_error_mv = $&tap70_error_mv"
echo "tap65_error_mv = $&tap65_error_mv"
echo "vcm_error_mv = $&vcm_error_mv"
echo "tap55_error_mv = $&tap55_error_mv"
echo "tap50_error_mv = $&tap50_error_mv"
echo "vcm_abs_error_mv = $&vcm_abs_error_mv"
echo "ladder_ua = $&ladder_ua"
echo "ladder_kohm = $&ladder_kohm"
echo "refp_shift_mv = $&refp_shift_mv"
echo "refn_shift_mv = $&refn_shift_mv"
echo "vcmi_v = $&vcmi_v"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "ib4_ua = $&ib4_ua"
echo "ib1_v = $&ib1_v"
echo "ibias_v = $&ibias_v"
echo "ib_error_pct = $&ib_error_pct"
echo "power_uw = $&power_uw"

* compliance: the lowest ib4 that still draws 9.9 uA
* The op value is kept as a variable, because the sweep opens a new plot.
set vnominal = $&ib1_v
dc vsense4 0 0.8 2m
meas dc vknee find v(ib4) when i(vsense4)=9.9u cross=1
let ib_headroom_mv = ($vnominal - vknee)*1e3
let ib_knee_v = vknee
echo "ib_knee_v = $&ib_knee_v"
echo "ib_headroom_mv = $&ib_headroom_mv"
.endc

.end
