herpipe model deck: stage-1 DC loop gain, amplify-phase noise and unit capacitors
* ============================================================================
* model_loop.sp  -  stage-1 loop gain and noise for the lane model
* ============================================================================
* Run by herpipe/model/bench.py, which puts the corner's models and cells in
* front of it.

.include benches/stage1_hold.inc

* unit capacitors of caps1 and caps2, for the weight of the wiring
vcu1 cu1 0 dc 0 ac 1
xcu1 cu1 0 cap_cmim w=7.02u l=7.02u
vcu2 cu2 0 dc 0 ac 1
xcu2 cu2 0 cap_cmim w=4.95u l=4.95u

.csparam vsupply = {vdd}

.control
set num_threads=1
optran 1 1 1 1n 100n 0
op
let output_cm = (v(r1p) + v(r1n))/2
echo "output_cm_v = $&output_cm"

* Loop gain by the two injections of the probe (Tian). The 1 Gohm
* resistors that give the summing nodes their DC level shunt the capacitive
* feedback below about 1 kHz, so the DC loop gain is read as the plateau
* between that corner and the OTA's dominant pole.
alter @v.xs1.vop[acmag] = 1
alter @v.xs1.von[acmag] = 1
alter @v.xs1.von[acphase] = 180
ac dec 10 10 1meg
set pa = $curplot
alter @v.xs1.vop[acmag] = 0
alter @v.xs1.von[acmag] = 0
alter @i.xs1.iop[acmag] = 1
alter @i.xs1.ion[acmag] = 1
alter @i.xs1.ion[acphase] = 180
ac dec 10 10 1meg
set pb = $curplot
alter @i.xs1.iop[acmag] = 0
alter @i.xs1.ion[acmag] = 0
let x = {$pa}.v(xs1.oap)
let y = {$pb}.v.xs1.vop#branch
let tv = -x/(x + 1)
let ti = y/(1 - y)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let loop_gain_db = db(vecmax(tmag))
let top = 0
let index = 0
while index < length(tmag)
  if tmag[index] = vecmax(tmag)
    let top = frequency[index]
  end
  let index = index + 1
end
echo "loop_gain_db = $&loop_gain_db"
echo "loop_plateau_hz = $&top"

* unit capacitors at 1 MHz
ac lin 1 1meg 1meg
let cunit1 = abs(imag(i(vcu1)))/(2*pi*1e6)
let cunit2 = abs(imag(i(vcu2)))/(2*pi*1e6)
let cunit1_ff = 1e15*cunit1
let cunit2_ff = 1e15*cunit2
echo "cunit1_ff = $&cunit1_ff"
echo "cunit2_ff = $&cunit2_ff"

* Differential output noise in the amplify phase, all that stage 2
* samples. It is integrated from 100 kHz, so the 1 Gohm bias resistors'
* own kT/C noise on the summing nodes, which lies below 1 kHz, is left out.
alter vinp acmag = 1
noise v(r1p, r1n) vinp dec 20 100k 10g
let output_noise_uv = 1e6*onoise_total
echo "output_noise_uv = $&output_noise_uv"
.endc
.include benches/cpu.inc

.end
