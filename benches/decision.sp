decision testbench: stage-1 comparator decision against p2 and the DAC reference
* ============================================================================
* decision.sp  -  stage-1 comparator decision to DAC timing
* ============================================================================

.param period = 66.667n

* ============================================================================
* supplies, references and thresholds, each behind 50 ohm
* ============================================================================

vdd    vdd    0      {vdd}
vrefp  refp_s 0      0.8
vrefn  refn_s 0      0.4
vvcm   vcm_s  0      0.6
vvcmi  vcmi_s 0      0.3
vthp   thp_s  0      0.65
vthn   thn_s  0      0.55
rrefp  refp_s refp   50
rrefn  refn_s refn   50
rvcm   vcm_s  vcm    50
rvcmi  vcmi_s vcmi   50
rthp   thp_s  thp    50
rthn   thn_s  thn    50

* ============================================================================
* phases
* ============================================================================
* p1e falls 0.3 ns before p1 and 1.5 ns before p2 rises. latch rises with p1e
* falling and falls as p1 rises. The record starts inside p1 with p1e high,
* so every node has a DC path and the operating point is the settled state.

vp1    p1_s    0 pulse({vdd} 0 31.5n 0.5n 0.5n 34.667n {period})
vp1b   p1b_s   0 pulse(0 {vdd} 31.5n 0.5n 0.5n 34.667n {period})
vp1e   p1e_s   0 pulse({vdd} 0 31.2n 0.5n 0.5n 34.967n {period})
vp1eb  p1eb_s  0 pulse(0 {vdd} 31.2n 0.5n 0.5n 34.967n {period})
vp2    p2_s    0 pulse(0 {vdd} 32.7n 0.5n 0.5n 31.967n {period})
vp2b   p2b_s   0 pulse({vdd} 0 32.7n 0.5n 0.5n 31.967n {period})
vlatch latch_s 0 pulse(0 {vdd} 31.2n 0.5n 0.5n 34.967n {period})
rp1    p1_s    p1    50
rp1b   p1b_s   p1b   50
rp1e   p1e_s   p1e   50
rp1eb  p1eb_s  p1eb  50
rp2    p2_s    p2    50
rp2b   p2b_s   p2b   50
rlatch latch_s latch 50

* ============================================================================
* input, one level per conversion
* ============================================================================
* x = +0.9, -0.9, +0.9, -0.9, then 1 uV over +Vref/4, then +0.9 and -0.9.
* Each level changes 48 ns into the cycle before, while p2 holds the
* sampling switches open.

vinp inp_s 0 pwl(0 0.78
+ 48n     0.78      48.5n   0.42
+ 114.67n 0.42      115.17n 0.78
+ 181.33n 0.78      181.83n 0.42
+ 248n    0.42      248.5n  0.6500005
+ 314.67n 0.6500005 315.17n 0.78
+ 381.33n 0.78      381.83n 0.42)
vinn inn_s 0 pwl(0 0.42
+ 48n     0.42      48.5n   0.78
+ 114.67n 0.78      115.17n 0.42
+ 181.33n 0.42      181.83n 0.78
+ 248n    0.78      248.5n  0.5499995
+ 314.67n 0.5499995 315.17n 0.42
+ 381.33n 0.42      381.83n 0.78)
rinp inp_s vinp 50
rinn inn_s vinn 50

* ============================================================================
* stage-1 sampling network and sub-ADC
* ============================================================================

xsw  vinp vinn bsp bsn bfp bfn tp tn outp outn refp refn vcm vcmi
+    bhi hqb blo lqb p1 p1b p1e p1eb p2 p2b vdd 0               switches1
xcap bsp bsn bfp bfn tp tn 0                                    caps1
xchi vinp vinn thp thn latch bhi hqb vdd 0                      comparator
xclo vinp vinn thn thp latch blo lqb vdd 0                      comparator

* one flip-flop input on each raw bit
xlhi qhi qhin 0 bhi vdd vdd 0 sg13g2_dfrbp_1
xllo qlo qlon 0 blo vdd vdd 0 sg13g2_dfrbp_1

* No OTA: the summing nodes see only the array, and each output is held
* near 0.6 V.
vcmo  cmo_s 0    0.6
coutp outp  0    300f
coutn outn  0    300f
routp outp  cmo_s 10k
routn outn  cmo_s 10k

* ============================================================================
* measurements
* ============================================================================

.control
set num_threads=1
save v(vdd) v(p1) v(p1b) v(p2) v(latch) v(bhi) v(hqb) v(blo) v(lqb) i(vrefp)
save v(xsw.up) v(xsw.up_b) v(xsw.mid) v(xsw.mid_b) v(xsw.down) v(xsw.down_b)
tran 10p 466.67n 0 20p

let vh = v(vdd)[0]/2
let cycle = 66.667e-9
let cycles = 7

* switch states from their gates, on from the first gate to cross vdd/2
let on_input = ((v(p1) gt vh) + (v(p1b) lt vh)) gt 0.5
let on_up = ((v(xsw.up) gt vh) + (v(xsw.up_b) lt vh)) gt 0.5
let on_mid = ((v(xsw.mid) gt vh) + (v(xsw.mid_b) lt vh)) gt 0.5
let on_down = ((v(xsw.down) gt vh) + (v(xsw.down_b) lt vh)) gt 0.5
let in_p2 = v(p2) gt vh
let two_at_once = (on_input + on_up + on_mid + on_down) gt 1.5

let margin = 1
let wrong = 0
let settle_cycle = 0
let k = 0
while k < cycles
  let t_start = k*cycle + 30e-9
  let t_end = k*cycle + 64e-9
  let t_stop = (k + 1)*cycle

  * decided state, read at the end of p2
  meas tran hi_end find v(bhi) at=$&t_end
  meas tran lo_end find v(blo) at=$&t_end
  set hi_out = hqb
  if hi_end > vh
    set hi_out = bhi
  end
  set lo_out = lqb
  if lo_end > vh
    set lo_out = blo
  end

  * later decision against p2
  meas tran t_hi when v({$hi_out})=$&vh rise=1 td=$&t_start
  meas tran t_lo when v({$lo_out})=$&vh rise=1 td=$&t_start
  meas tran t_p2 when v(p2)=$&vh rise=1 td=$&t_start
  meas tran t_latch when v(latch)=$&vh rise=1 td=$&t_start
  let t_later = t_hi
  if t_lo > t_later
    let t_later = t_lo
  end
  if t_p2 - t_later < margin
    let margin = t_p2 - t_later
  end
  let decide = 1e9*(t_later - t_latch)
  let hi_bit = hi_end gt vh
  let lo_bit = lo_end gt vh
  echo "cycle $&k: hi $&hi_bit lo $&lo_bit, decided $&decide ns after latch"

  * time on a reference other than the final one, or on two at once
  meas tran up_end find on_up at=$&t_end
  meas tran mid_end find on_mid at=$&t_end
  meas tran down_end find on_down at=$&t_end
  let stray = in_p2*(on_up*(1 - up_end) + on_mid*(1 - mid_end) + on_down*(1 - down_end))
  let bad = ((stray gt 0.5) + two_at_once) gt 0.5
  meas tran bad_time integ bad from=$&t_start to=$&t_stop
  let wrong = wrong + bad_time
  let k = k + 1
end

let refp_current = -i(vrefp)
let refp_peak_ua = 1e6*vecmax(refp_current)
let decision_to_p2_ns = 1e9*margin
let wrong_reference_ns = 1e9*wrong
echo "decision_to_p2_ns = $&decision_to_p2_ns"
echo "refp_peak_ua = $&refp_peak_ua"
echo "wrong_reference_ns = $&wrong_reference_ns"
.endc

.end
