switches testbench: on-resistance, injection, decode and break-before-make
* ============================================================================
* switches.sp  -  MDAC switches, DAC decode and break-before-make
* ============================================================================

* Every node gets 1 Gohm to ground. Without it the operating points of the
* decode stacks and switched wells fail to converge at slow_cold and
* fast_cold. The probes on the bottom plates are 100 kohm.
.option rshunt=1e9

* ============================================================================
* supplies and references
* ============================================================================

vdd    vdd     0 {vdd}
vrefp  refp_s  0 0.8
vrefn  refn_s  0 0.4
vvcm   vcm_s   0 0.6
vvcmi  vcmi_s  0 0.3
vhref  href_s  0 0.8
vhrefn hrefn_s 0 0.4
vhvcm  hvcm_s  0 0.6
vhcmi  hcmi_s  0 0.3
vprobe probe   0 0.5

* ============================================================================
* conversion sequence, 15 MS/s
* ============================================================================
* Cycle k (0 to 15) applies the comparator state k = (hq hqb lq lqb) in
* binary. The record starts in p1 with p1e high, so that every node has a
* DC path at the operating point.

* clocks
vp1   p1_s   0 pulse({vdd} 0 31.5n  0.5n 0.5n 34.667n 66.667n)
vp1b  p1b_s  0 pulse(0 {vdd} 31.5n  0.5n 0.5n 34.667n 66.667n)
vp1e  p1e_s  0 pulse({vdd} 0 31.2n  0.5n 0.5n 34.967n 66.667n)
vp1eb p1eb_s 0 pulse(0 {vdd} 31.2n  0.5n 0.5n 34.967n 66.667n)
vp2   p2_s   0 pulse(0 {vdd} 32.7n  0.5n 0.5n 31.967n 66.667n)
vp2b  p2b_s  0 pulse({vdd} 0 32.7n  0.5n 0.5n 31.967n 66.667n)
rp1   p1_s   p1   50
rp1b  p1b_s  p1b  50
rp1e  p1e_s  p1e  50
rp1eb p1eb_s p1eb 50
rp2   p2_s   p2   50
rp2b  p2b_s  p2b  50

* comparator outputs
* Both outputs of a comparator sit low while its latch is low, and the
* decided state appears 1.2 ns after p1e starts to fall. Cycles 16 and 17
* flip a decided comparator 15 ns into p2 (up to mid, then mid to down), which
* a working comparator never does, to time the decode's own break-before-make.
vhq   hq_s  0 pwl(0 0 565.736n 0 566.236n {vdd} 600.003n {vdd} 600.503n 0 
+ 632.403n 0 632.903n {vdd} 666.670n {vdd} 667.170n 0 699.070n 0 
+ 699.570n {vdd} 733.337n {vdd} 733.837n 0 765.737n 0 766.237n {vdd} 
+ 800.004n {vdd} 800.504n 0 832.404n 0 832.904n {vdd} 866.671n {vdd} 
+ 867.171n 0 899.071n 0 899.571n {vdd} 933.338n {vdd} 933.838n 0 965.738n 0 
+ 966.238n {vdd} 1000.005n {vdd} 1000.505n 0 1032.405n 0 1032.905n {vdd} 
+ 1066.672n {vdd} 1067.172n 0 1099.072n 0 1099.572n {vdd} 1114.672n {vdd} 
+ 1115.172n 0)
vhqb  hqb_s 0 pwl(0 0 299.068n 0 299.568n {vdd} 333.335n {vdd} 333.835n 0 
+ 365.735n 0 366.235n {vdd} 400.002n {vdd} 400.502n 0 432.402n 0 
+ 432.902n {vdd} 466.669n {vdd} 467.169n 0 499.069n 0 499.569n {vdd} 
+ 533.336n {vdd} 533.836n 0 832.404n 0 832.904n {vdd} 866.671n {vdd} 
+ 867.171n 0 899.071n 0 899.571n {vdd} 933.338n {vdd} 933.838n 0 965.738n 0 
+ 966.238n {vdd} 1000.005n {vdd} 1000.505n 0 1032.405n 0 1032.905n {vdd} 
+ 1066.672n {vdd} 1067.172n 0 1114.672n 0 1115.172n {vdd} 1133.339n {vdd} 
+ 1133.839n 0 1165.739n 0 1166.239n {vdd} 1200.006n {vdd} 1200.506n 0)
vlq   lq_s  0 pwl(0 0 165.734n 0 166.234n {vdd} 200.001n {vdd} 200.501n 0 
+ 232.401n 0 232.901n {vdd} 266.668n {vdd} 267.168n 0 432.402n 0 
+ 432.902n {vdd} 466.669n {vdd} 467.169n 0 499.069n 0 499.569n {vdd} 
+ 533.336n {vdd} 533.836n 0 699.070n 0 699.570n {vdd} 733.337n {vdd} 
+ 733.837n 0 765.737n 0 766.237n {vdd} 800.004n {vdd} 800.504n 0 965.738n 0 
+ 966.238n {vdd} 1000.005n {vdd} 1000.505n 0 1032.405n 0 1032.905n {vdd} 
+ 1066.672n {vdd} 1067.172n 0 1099.072n 0 1099.572n {vdd} 1133.339n {vdd} 
+ 1133.839n 0 1165.739n 0 1166.239n {vdd} 1181.339n {vdd} 1181.839n 0)
vlqb  lqb_s 0 pwl(0 0 99.067n 0 99.567n {vdd} 133.334n {vdd} 133.834n 0 
+ 232.401n 0 232.901n {vdd} 266.668n {vdd} 267.168n 0 365.735n 0 
+ 366.235n {vdd} 400.002n {vdd} 400.502n 0 499.069n 0 499.569n {vdd} 
+ 533.336n {vdd} 533.836n 0 632.403n 0 632.903n {vdd} 666.670n {vdd} 
+ 667.170n 0 765.737n 0 766.237n {vdd} 800.004n {vdd} 800.504n 0 899.071n 0 
+ 899.571n {vdd} 933.338n {vdd} 933.838n 0 1032.405n 0 1032.905n {vdd} 
+ 1066.672n {vdd} 1067.172n 0 1181.339n 0 1181.839n {vdd} 1200.006n {vdd} 
+ 1200.506n 0)
rhq   hq_s  hq  50
rhqb  hqb_s hqb 50
rlq   lq_s  lq  50
rlqb  lqb_s lqb 50

* input and references
* The input is held at 0.45 and 0.75 V, so every reference step is larger
* than in normal operation.
vinp  vinp_s 0 0.45
vinn  vinn_s 0 0.75
rinp  vinp_s vinp 50
rinn  vinn_s vinn 50
rrefp refp_s refp 50
rrefn refn_s refn 50
rvcm  vcm_s  vcm  50
rvcmi vcmi_s vcmi 50

xdut vinp vinn bsp bsn bfp bfn tp tn outp outn refp refn vcm vcmi
+ hq hqb lq lqb p1 p1b p1e p1eb p2 p2b vdd 0 switches1
xcap bsp bsn bfp bfn tp tn 0 caps1

* switches2 on the same sequence, with references of its own so that
* refp_peak_ua stays that of switches1
vrefp2 refp2_s 0 0.8
vrefn2 refn2_s 0 0.4
vvcm2  vcm2_s  0 0.6
vvcmi2 vcmi2_s 0 0.3
rrefp2 refp2_s refp2 50
rrefn2 refn2_s refn2 50
rvcm2  vcm2_s  vcm2  50
rvcmi2 vcmi2_s vcmi2 50
xdut2 vinp vinn bsp2 bsn2 bfp2 bfn2 tp2 tn2 outp2 outn2 refp2 refn2 vcm2 vcmi2
+ hq hqb lq lqb p1 p1b p1e p1eb p2 p2b vdd 0 switches2
xcap2 bsp2 bsn2 bfp2 bfn2 tp2 tn2 0 caps2

* OTA estimate, 80 fF input and 0.6 pF output held at 0.6 V by its CMFB
ctp   tp   0 80f
ctn   tn   0 80f
coutp outp 0 0.6p
coutn outn 0 0.6p
routp outp hvcm_s 100k
routn outn hvcm_s 100k
ctp2   tp2   0 40f
ctn2   tn2   0 40f
coutp2 outp2 0 0.3p
coutn2 outn2 0 0.3p
routp2 outp2 hvcm_s 100k
routn2 outn2 hvcm_s 100k

* ============================================================================
* static copy in sampling, input switches and summing-node injection
* ============================================================================
* p1 stays high while p1e falls at the usual time, so the step on the
* summing nodes is the charge injected while the bottom plates are held.

vsweep sweep   0 dc 0.7
vainn  ainn_s  0 0.5
vap1e  ap1e_s  0 pwl(0 {vdd} 31.2n {vdd} 31.7n 0)
vap1eb ap1eb_s 0 pwl(0 0 31.2n 0 31.7n {vdd})
rainp  sweep   a_vinp 50
rainn  ainn_s  a_vinn 50
rap1   vdd     a_p1   50
rap1b  0       a_p1b  50
rap1e  ap1e_s  a_p1e  50
rap1eb ap1eb_s a_p1eb 50
rap2   0       a_p2   50
rap2b  vdd     a_p2b  50
rahq   0       a_hq   50
rahqb  0       a_hqb  50
ralq   0       a_lq   50
ralqb  0       a_lqb  50
rarefp href_s  a_refp 50
rarefn hrefn_s a_refn 50
ravcm  hvcm_s  a_vcm  50
ravcmi hcmi_s  a_vcmi 50

xa a_vinp a_vinn a_bsp a_bsn a_bfp a_bfn a_tp a_tn a_outp a_outn a_refp a_refn
+ a_vcm a_vcmi a_hq a_hqb a_lq a_lqb a_p1 a_p1b a_p1e a_p1eb a_p2 a_p2b vdd 0
+ switches1
xacap a_bsp a_bsn a_bfp a_bfn a_tp a_tn 0 caps1
catp   a_tp   0 80f
catn   a_tn   0 80f
caoutp a_outp 0 0.6p
caoutn a_outn 0 0.6p
raoutp a_outp hvcm_s 100k
raoutn a_outn hvcm_s 100k

* test currents for the on-resistance, ac only
iabsp 0 a_bsp dc 0 ac 1
iabfp 0 a_bfp dc 0 ac 1

* switches2 on the same controls, with caps2 and ota2's estimated load
xa2 a_vinp a_vinn a2_bsp a2_bsn a2_bfp a2_bfn a2_tp a2_tn a2_outp a2_outn
+ a_refp a_refn a_vcm a_vcmi a_hq a_hqb a_lq a_lqb a_p1 a_p1b a_p1e a_p1eb
+ a_p2 a_p2b vdd 0 switches2
xa2cap a2_bsp a2_bsn a2_bfp a2_bfn a2_tp a2_tn 0 caps2
ca2tp   a2_tp   0 40f
ca2tn   a2_tn   0 40f
ca2outp a2_outp 0 0.3p
ca2outn a2_outn 0 0.3p
ra2outp a2_outp hvcm_s 100k
ra2outn a2_outn hvcm_s 100k
ia2bsp 0 a2_bsp dc 0 ac 1

* ============================================================================
* static copy in amplify, feedback and reference switches, decode states
* ============================================================================
* 100 kohm to 0.5 V marks a bottom plate that no switch holds.

vbhq  bhq_s  0 dc {vdd}
vbhqb bhqb_s 0 dc 0
vblq  blq_s  0 dc {vdd}
vblqb blqb_s 0 dc 0
rbhq   bhq_s   b_hq   50
rbhqb  bhqb_s  b_hqb  50
rblq   blq_s   b_lq   50
rblqb  blqb_s  b_lqb  50
rbinp  hvcm_s  b_vinp 50
rbinn  hvcm_s  b_vinn 50
rbp1   0       b_p1   50
rbp1b  vdd     b_p1b  50
rbp1e  0       b_p1e  50
rbp1eb vdd     b_p1eb 50
rbp2   vdd     b_p2   50
rbp2b  0       b_p2b  50
rbrefp href_s  b_refp 50
rbrefn hrefn_s b_refn 50
rbvcm  hvcm_s  b_vcm  50
rbvcmi hcmi_s  b_vcmi 50
rbtp   hcmi_s  b_tp   50
rbtn   hcmi_s  b_tn   50
rboutp sweep   b_outp 50
rboutn hvcm_s  b_outn 50
rbprp  probe   b_bsp  100k
rbprn  probe   b_bsn  100k

xb b_vinp b_vinn b_bsp b_bsn b_bfp b_bfn b_tp b_tn b_outp b_outn b_refp b_refn
+ b_vcm b_vcmi b_hq b_hqb b_lq b_lqb b_p1 b_p1b b_p1e b_p1eb b_p2 b_p2b vdd 0
+ switches1

ibbsp 0 b_bsp dc 0 ac 1
ibbsn 0 b_bsn dc 0 ac 1
ibbfp 0 b_bfp dc 0 ac 1

xb2 b_vinp b_vinn b2_bsp b2_bsn b2_bfp b2_bfn b_tp b_tn b_outp b_outn b_refp
+ b_refn b_vcm b_vcmi b_hq b_hqb b_lq b_lqb b_p1 b_p1b b_p1e b_p1eb b_p2 b_p2b
+ vdd 0 switches2
rb2prp probe b2_bsp 100k
rb2prn probe b2_bsn 100k
ib2bsp 0 b2_bsp dc 0 ac 1
ib2bsn 0 b2_bsn dc 0 ac 1
ib2bfp 0 b2_bfp dc 0 ac 1

* ============================================================================
* static copy tracking a 7.15 MHz full-scale sine
* ============================================================================

vesp esp_s 0 sin(0.6  0.2 7.15meg)
vesn esn_s 0 sin(0.6 -0.2 7.15meg)
reinp  esp_s   e_vinp 50
reinn  esn_s   e_vinn 50
rep1   vdd     e_p1   50
rep1b  0       e_p1b  50
rep1e  vdd     e_p1e  50
rep1eb 0       e_p1eb 50
rep2   0       e_p2   50
rep2b  vdd     e_p2b  50
rehq   0       e_hq   50
rehqb  0       e_hqb  50
relq   0       e_lq   50
relqb  0       e_lqb  50
rerefp href_s  e_refp 50
rerefn hrefn_s e_refn 50
revcm  hvcm_s  e_vcm  50
revcmi hcmi_s  e_vcmi 50

xe e_vinp e_vinn e_bsp e_bsn e_bfp e_bfn e_tp e_tn e_outp e_outn e_refp e_refn
+ e_vcm e_vcmi e_hq e_hqb e_lq e_lqb e_p1 e_p1b e_p1e e_p1eb e_p2 e_p2b vdd 0
+ switches1
xecap e_bsp e_bsn e_bfp e_bfn e_tp e_tn 0 caps1
cetp   e_tp   0 80f
cetn   e_tn   0 80f
ceoutp e_outp 0 0.6p
ceoutn e_outn 0 0.6p
reoutp e_outp hvcm_s 100k
reoutn e_outn hvcm_s 100k

xe2 e_vinp e_vinn e2_bsp e2_bsn e2_bfp e2_bfn e2_tp e2_tn e2_outp e2_outn e_refp
+ e_refn e_vcm e_vcmi e_hq e_hqb e_lq e_lqb e_p1 e_p1b e_p1e e_p1eb e_p2 e_p2b
+ vdd 0 switches2
xe2cap e2_bsp e2_bsn e2_bfp e2_bfn e2_tp e2_tn 0 caps2
ce2tp   e2_tp   0 40f
ce2tn   e2_tn   0 40f
ce2outp e2_outp 0 0.3p
ce2outn e2_outn 0 0.3p
re2outp e2_outp hvcm_s 100k
re2outn e2_outn hvcm_s 100k

* ============================================================================
* measurements
* ============================================================================

.control
set num_threads=1
save v(vdd) v(bsp) v(bsn) i(vrefp) v(p1) v(p1b)
save v(xdut.up) v(xdut.up_b) v(xdut.mid) v(xdut.mid_b)
save v(xdut.down) v(xdut.down_b)
save v(a_vinp) v(a_bsp) v(a_bfp) v(a_tp) v(a_tn)
save v(b_bsp) v(b_bsn) v(b_bfp) v(b_refp) v(b_refn) v(b_vcm) v(b_outp)
save v(e_bsp) v(e_bsn) v(e_tp) v(e_tn)
save v(a2_bsp) v(a2_tp) v(a2_tn) v(b2_bsp) v(b2_bsn) v(b2_bfp)
save v(e2_bsp) v(e2_bsn) v(e2_tp) v(e2_tn)
save v(vinp) v(vinn) v(bfp) v(bfn) v(outp) v(outn) v(vcm)
save v(xdut.wip) v(xdut.win) v(xdut.wfp) v(xdut.wfn) v(xdut.wvc)
save v(bsp2) v(bsn2) v(bfp2) v(bfn2) v(outp2) v(outn2) v(vcm2)
save v(xdut2.wip) v(xdut2.win) v(xdut2.wfp) v(xdut2.wfn) v(xdut2.wvc)
save v(e_vinp) v(e_vinn) v(e_bfp) v(e_bfn)
save v(xe.wip) v(xe.win)

* Vectors used across analyses are made here, before the first analysis,
* because a vector made later belongs to that analysis and is lost with it.
let ron_input = 0
let ron_flip = 0
let ron_refp = 0
let ron_refn = 0
let ron_vcm = 0
let ron2_input = 0
let ron2_flip = 0
let ron2_refp = 0
let ron2_refn = 0
let ron2_vcm = 0
let decode_faults = 0
let level = 0
let k = 0
let r = 0
let bit_hq = 0
let bit_hqb = 0
let bit_lq = 0
let bit_lqb = 0
let high = 0
let low = 0
let sel_up = 0
let sel_down = 0
let sel_mid = 0
let sel_none = 0
let want_p = 0
let want_n = 0
let got_p = 0
let got_n = 0
let err = 0
let tm = 0
let t0 = 0
let t_off = 0
let t_on = 0
let active = 0
let bbm_input = 1
let bbm_handover = 1

op
let supply = v(vdd)
set vsup = "$&supply"

* on-resistance, from 1 A ac test currents at 1 kHz
let level = 0.4
while level < 0.81
  alter vsweep dc = $&level
  ac lin 1 1k 1k
  let r = real(v(a_bsp) - v(a_vinp))
  if r > ron_input
    let ron_input = r
  end
  let r = real(v(a_bfp) - v(a_vinp))
  if r > ron_input
    let ron_input = r
  end
  let r = real(v(b_bfp) - v(b_outp))
  if r > ron_flip
    let ron_flip = r
  end
  let ron_refp = real(v(b_bsp) - v(b_refp))
  let ron_refn = real(v(b_bsn) - v(b_refn))
  let r = real(v(a2_bsp) - v(a_vinp))
  if r > ron2_input
    let ron2_input = r
  end
  let r = real(v(b2_bfp) - v(b_outp))
  if r > ron2_flip
    let ron2_flip = r
  end
  let ron2_refp = real(v(b2_bsp) - v(b_refp))
  let ron2_refn = real(v(b2_bsn) - v(b_refn))
  let level = level + 0.05
end
alter vsweep dc = 0.7

* decode, one operating point per comparator state
let k = 0
while k < 16
  let bit_hq = floor(k/8)
  let bit_hqb = floor(k/4) - 2*floor(k/8)
  let bit_lq = floor(k/2) - 2*floor(k/4)
  let bit_lqb = k - 2*floor(k/2)
  if bit_hq > 0.5
    alter vbhq dc = $vsup
  else
    alter vbhq dc = 0
  end
  if bit_hqb > 0.5
    alter vbhqb dc = $vsup
  else
    alter vbhqb dc = 0
  end
  if bit_lq > 0.5
    alter vblq dc = $vsup
  else
    alter vblq dc = 0
  end
  if bit_lqb > 0.5
    alter vblqb dc = $vsup
  else
    alter vblqb dc = 0
  end
  let high = bit_hq*(1 - bit_hqb)
  let low = (1 - bit_lq)*bit_lqb
  let sel_up = high*(1 - low)
  let sel_down = low*(1 - high)
  let sel_mid = (1 - bit_hq)*bit_hqb*bit_lq*(1 - bit_lqb)
  let sel_none = 1 - sel_up - sel_down - sel_mid
  let want_p = 0.8*sel_up + 0.4*sel_down + 0.6*sel_mid + 0.5*sel_none
  let want_n = 0.4*sel_up + 0.8*sel_down + 0.6*sel_mid + 0.5*sel_none
  op
  let got_p = v(b_bsp)
  let got_n = v(b_bsn)
  let err = abs(got_p - want_p) + abs(got_n - want_n)
  if err > 0.01
    let decode_faults = decode_faults + 1
    echo "switches1 state $&k wrong, bsp $&got_p bsn $&got_n"
  end
  let got_p = v(b2_bsp)
  let got_n = v(b2_bsn)
  let err = abs(got_p - want_p) + abs(got_n - want_n)
  if err > 0.01
    let decode_faults = decode_faults + 1
    echo "switches2 state $&k wrong, bsp $&got_p bsn $&got_n"
  end
  if sel_mid > 0.5
    ac lin 1 1k 1k
    let ron_vcm = real(v(b_bsp) - v(b_vcm))
    let ron2_vcm = real(v(b2_bsp) - v(b_vcm))
  end
  let k = k + 1
end

* sequence and tracking
tran 50p 1200n 0 200p
let vh = v(vdd)[0]/2

* no two selectors on at once, at any time
let on_count = (v(xdut.up) gt vh) + (v(xdut.mid) gt vh) + (v(xdut.down) gt vh)
if vecmax(on_count) > 1.5
  let decode_faults = decode_faults + 1
  echo "two selectors on at once"
end

* states with a reference must reach it before p2 ends
let k = 0
while k < 16
  let bit_hq = floor(k/8)
  let bit_hqb = floor(k/4) - 2*floor(k/8)
  let bit_lq = floor(k/2) - 2*floor(k/4)
  let bit_lqb = k - 2*floor(k/2)
  let high = bit_hq*(1 - bit_hqb)
  let low = (1 - bit_lq)*bit_lqb
  let sel_up = high*(1 - low)
  let sel_down = low*(1 - high)
  let sel_mid = (1 - bit_hq)*bit_hqb*bit_lq*(1 - bit_lqb)
  let t0 = k*66.667e-9
  let tm = t0 + 64.9e-9
  meas tran seq_p find v(bsp) at=$&tm
  meas tran seq_n find v(bsn) at=$&tm
  let want_p = 0.8*sel_up + 0.4*sel_down + 0.6*sel_mid
  let want_n = 0.4*sel_up + 0.8*sel_down + 0.6*sel_mid
  if (sel_up + sel_down + sel_mid) > 0.5
    let err = abs(seq_p - want_p) + abs(seq_n - want_n)
    if err > 0.002
      let decode_faults = decode_faults + 1
      echo "state $&k not settled, bsp $&seq_p bsn $&seq_n"
    end
  end
  let k = k + 1
end

* Break-before-make from gate crossings at vdd/2. A switch counts as on
* from the first of its two gates to cross, and as off after the last.
let k = 0
while k < 18
  let bit_hq = floor(k/8)
  let bit_hqb = floor(k/4) - 2*floor(k/8)
  let bit_lq = floor(k/2) - 2*floor(k/4)
  let bit_lqb = k - 2*floor(k/2)
  let high = bit_hq*(1 - bit_hqb)
  let low = (1 - bit_lq)*bit_lqb
  let sel_up = high*(1 - low)
  let sel_down = low*(1 - high)
  let sel_mid = (1 - bit_hq)*bit_hqb*bit_lq*(1 - bit_lqb)
  let active = sel_up + sel_down + sel_mid
  set first = none
  set last = none
  if sel_up > 0.5
    set first = up
  end
  if sel_down > 0.5
    set first = down
  end
  if sel_mid > 0.5
    set first = mid
  end
  if k eq 16
    set first = up
    set last = mid
    let active = 1
  end
  if k eq 17
    set first = mid
    set last = down
    let active = 1
  end
  let t0 = k*66.667e-9 + 20e-9

  * input switches to the decided reference, and back
  if active > 0.5
    meas tran p1_fall  when v(p1)=$&vh  fall=1 td=$&t0
    meas tran p1b_rise when v(p1b)=$&vh rise=1 td=$&t0
    meas tran n_rise when v(xdut.{$first})=$&vh   rise=1 td=$&t0
    meas tran p_fall when v(xdut.{$first}_b)=$&vh fall=1 td=$&t0
    let t_off = p1_fall
    if p1b_rise > t_off
      let t_off = p1b_rise
    end
    let t_on = n_rise
    if p_fall < t_on
      let t_on = p_fall
    end
    if t_on - t_off < bbm_input
      let bbm_input = t_on - t_off
    end
    if k < 16
      meas tran p1_rise  when v(p1)=$&vh  rise=1 td=$&t0
      meas tran p1b_fall when v(p1b)=$&vh fall=1 td=$&t0
      meas tran n_fall when v(xdut.{$first})=$&vh   fall=1 td=$&t0
      meas tran p_rise when v(xdut.{$first}_b)=$&vh rise=1 td=$&t0
      let t_off = n_fall
      if p_rise > t_off
        let t_off = p_rise
      end
      let t_on = p1_rise
      if p1b_fall < t_on
        let t_on = p1b_fall
      end
      if t_on - t_off < bbm_input
        let bbm_input = t_on - t_off
      end
    end
  end

  * one reference to the next, in the flip cycles
  if k > 15
    meas tran n_fall when v(xdut.{$first})=$&vh   fall=1 td=$&t0
    meas tran p_rise when v(xdut.{$first}_b)=$&vh rise=1 td=$&t0
    meas tran n_rise when v(xdut.{$last})=$&vh    rise=1 td=$&t0
    meas tran p_fall when v(xdut.{$last}_b)=$&vh  fall=1 td=$&t0
    let t_off = n_fall
    if p_rise > t_off
      let t_off = p_rise
    end
    let t_on = n_rise
    if p_fall < t_on
      let t_on = p_fall
    end
    if t_on - t_off < bbm_handover
      let bbm_handover = t_on - t_off
    end
  end
  let k = k + 1
end

* reference current and summing-node injection
let refp_current = -i(vrefp)
let refp_peak_ua = 1e6*vecmax(refp_current)

meas tran tp_before find v(a_tp) at=30.5n
meas tran tn_before find v(a_tn) at=30.5n
meas tran tp_after  find v(a_tp) at=40n
meas tran tn_after  find v(a_tn) at=40n
let inj_diff_mv = 1000*((tp_after - tn_after) - (tp_before - tn_before))
let inj_cm_mv = 1000*((tp_after + tn_after)/2 - (tp_before + tn_before)/2)
meas tran tp2_before find v(a2_tp) at=30.5n
meas tran tn2_before find v(a2_tn) at=30.5n
meas tran tp2_after  find v(a2_tp) at=40n
meas tran tn2_after  find v(a2_tn) at=40n
let inj2_cm_mv = 1000*((tp2_after + tn2_after)/2 - (tp2_before + tn2_before)/2)

* Worst forward bias of a pMOS well against any terminal of the switches
* in it, over the sequence and the tracked sine.
let fwd = max(max(v(bsp), v(bfp)), v(vinp)) - v(xdut.wip)
let body_forward = vecmax(fwd)
let fwd = max(max(v(bsn), v(bfn)), v(vinn)) - v(xdut.win)
let body_forward = max(body_forward, vecmax(fwd))
let fwd = max(v(bfp), v(outp)) - v(xdut.wfp)
let body_forward = max(body_forward, vecmax(fwd))
let fwd = max(v(bfn), v(outn)) - v(xdut.wfn)
let body_forward = max(body_forward, vecmax(fwd))
let fwd = max(max(v(bsp), v(bsn)), v(vcm)) - v(xdut.wvc)
let body_forward = max(body_forward, vecmax(fwd))
let fwd = max(max(v(bsp2), v(bfp2)), v(vinp)) - v(xdut2.wip)
let body_forward = max(body_forward, vecmax(fwd))
let fwd = max(max(v(bsn2), v(bfn2)), v(vinn)) - v(xdut2.win)
let body_forward = max(body_forward, vecmax(fwd))
let fwd = max(v(bfp2), v(outp2)) - v(xdut2.wfp)
let body_forward = max(body_forward, vecmax(fwd))
let fwd = max(v(bfn2), v(outn2)) - v(xdut2.wfn)
let body_forward = max(body_forward, vecmax(fwd))
let fwd = max(max(v(bsp2), v(bsn2)), v(vcm2)) - v(xdut2.wvc)
let body_forward = max(body_forward, vecmax(fwd))
let fwd = max(max(v(e_bsp), v(e_bfp)), v(e_vinp)) - v(xe.wip)
let body_forward = max(body_forward, vecmax(fwd))
let fwd = max(max(v(e_bsn), v(e_bfn)), v(e_vinn)) - v(xe.win)
let body_forward = max(body_forward, vecmax(fwd))
let body_forward_mv = 1000*body_forward

* tracking distortion of the sampled differential input
let track = v(e_bsp) - v(e_tp) - v(e_bsn) + v(e_tn)
set nfreqs = 6
set polydegree = 2
set fourgridsize = 1024
fourier 7.15meg track
let track_thd_db = 20*log10(thd11/100)
let track2 = v(e2_bsp) - v(e2_tp) - v(e2_bsn) + v(e2_tn)
fourier 7.15meg track2
let track2_thd_db = 20*log10(thd21/100)

let bbm_input_ns = 1e9*bbm_input
let bbm_handover_ns = 1e9*bbm_handover
echo "ron_input_ohm = $&ron_input"
echo "ron_flip_ohm = $&ron_flip"
echo "ron_refp_ohm = $&ron_refp"
echo "ron_refn_ohm = $&ron_refn"
echo "ron_vcm_ohm = $&ron_vcm"
echo "track_thd_db = $&track_thd_db"
echo "inj_diff_mv = $&inj_diff_mv"
echo "inj_cm_mv = $&inj_cm_mv"
echo "bbm_input_ns = $&bbm_input_ns"
echo "bbm_handover_ns = $&bbm_handover_ns"
echo "ron2_input_ohm = $&ron2_input"
echo "ron2_flip_ohm = $&ron2_flip"
echo "ron2_refp_ohm = $&ron2_refp"
echo "ron2_refn_ohm = $&ron2_refn"
echo "ron2_vcm_ohm = $&ron2_vcm"
echo "track2_thd_db = $&track2_thd_db"
echo "inj2_cm_mv = $&inj2_cm_mv"
echo "decode_faults = $&decode_faults"
echo "refp_peak_ua = $&refp_peak_ua"
echo "body_forward_mv = $&body_forward_mv"
.endc

.end
