comparator testbench: decision time at 1 mV overdrive, polarity, kickback, power
* ============================================================================
* comparator.sp  -  comparator decision, polarity and kickback testbench
* ============================================================================

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* latch at 15 MHz, rising at 10 ns + k * 66.667 ns
vlatch latchs 0 pulse(0 {vdd} 10n 0.5n 0.5n 33n 66.667n)
rlatch latchs latch 50

* Decision order, one per latch period: a -0.2 V warm-up against +0.1 V,
* then +1 mV and -1 mV about +0.1, -0.1, +0.2, -0.2 and 0 V, and a final
* +0.3 V that gives the last measured edge a crossing to find.
* Inputs step 16 ns before each latch rise.
vinp inps 0 pwl(0 0.5
+ 60.667n 0.5    61.167n 0.6505   127.333n 0.6505 127.833n 0.6495
+ 194n    0.6495 194.5n  0.5505   260.667n 0.5505 261.167n 0.5495
+ 327.333n 0.5495 327.833n 0.7005 394n     0.7005 394.5n   0.6995
+ 460.667n 0.6995 461.167n 0.5005 527.333n 0.5005 527.833n 0.4995
+ 594n    0.4995 594.5n  0.6005   660.667n 0.6005 661.167n 0.5995
+ 727.333n 0.5995 727.833n 0.75)
vinn inns 0 pwl(0 0.7
+ 60.667n 0.7    61.167n 0.5495   127.333n 0.5495 127.833n 0.5505
+ 194n    0.5505 194.5n  0.6495   260.667n 0.6495 261.167n 0.6505
+ 327.333n 0.6505 327.833n 0.4995 394n     0.4995 394.5n   0.5005
+ 460.667n 0.5005 461.167n 0.6995 527.333n 0.6995 527.833n 0.7005
+ 594n    0.7005 594.5n  0.5995   660.667n 0.5995 661.167n 0.6005
+ 727.333n 0.6005 727.833n 0.45)
vthp thps 0 pwl(0 0.65
+ 194n 0.65  194.5n 0.55  327.333n 0.55 327.833n 0.7
+ 460.667n 0.7 461.167n 0.5  594n 0.5 594.5n 0.6)
vthn thns 0 pwl(0 0.55
+ 194n 0.55  194.5n 0.65  327.333n 0.65 327.833n 0.5
+ 460.667n 0.5 461.167n 0.7  594n 0.7 594.5n 0.6)
rinp inps inp 50
rinn inns inn 50
rthp thps thp 50
rthn thns thn 50

* ladder tap decoupling
cthp thp 0 1p
cthn thn 0 1p

* device under test
xdut inp inn thp thn latch q qb vdd vss comparator

* DAC decode gates and one flip-flop input on each output
cq  q  0 10f
cqb qb 0 10f

.control
set num_threads=1
save v(vdd) v(latch) v(q) v(qb) v(inp) v(inn) i(vdd)
tran 5p 800n
let vh = v(vdd)[0]/2

* decision from latch rising to the first of q and qb rising, pairs 1 to 5
* Exactly one output rises in a decided cycle. A missing edge makes its
* measure find a later cycle, so the time comes out far too long.
let tl = 10n
let tp = 66.667n
let worst_pos = 0
let worst_neg = 0
let wrong = 0
let unreset = 0
let k = 1
while k < 11
  let t0 = tl + k*tp - 2n
  let ts = tl + k*tp + 10n
  meas tran dq  trig v(latch) val=$&vh td=$&t0 rise=1 targ v(q)  val=$&vh td=$&t0 rise=1
  meas tran dqb trig v(latch) val=$&vh td=$&t0 rise=1 targ v(qb) val=$&vh td=$&t0 rise=1
  meas tran qs  find v(q)  at=$&ts
  meas tran qbs find v(qb) at=$&ts
  meas tran qr  find v(q)  at=$&t0
  meas tran qbr find v(qb) at=$&t0
  let unreset = unreset + (qr gt vh) + (qbr gt vh)
  let d = dq
  if dqb < dq
    let d = dqb
  end
  let odd = k - 2*floor(k/2)
  if odd > 0.5
    let wrong = wrong + (qs lt vh) + (qbs gt vh)
    if d > worst_pos
      let worst_pos = d
    end
  else
    let wrong = wrong + (qs gt vh) + (qbs lt vh)
    if d > worst_neg
      let worst_neg = d
    end
  end
  let k = k + 1
end

* differential kickback seen at the input pins
let vdiff = v(inp) - v(inn)
let t1 = tl + tp - 2n
let t2 = tl + tp + 3n
meas tran vpre find vdiff at=$&t1
meas tran vmax max vdiff from=$&t1 to=$&t2
meas tran vmin min vdiff from=$&t1 to=$&t2
let kick = vmax - vpre
if (vpre - vmin) > kick
  let kick = vpre - vmin
end

* average supply power over eleven decisions
let t3 = tl + tp - 16n
let t4 = tl + 11*tp - 16n
meas tran iavg avg i(vdd) from=$&t3 to=$&t4

let decision_pos_ns = worst_pos*1e9
let decision_neg_ns = worst_neg*1e9
let kickback_mv = kick*1e3
let power_uw = -iavg*v(vdd)[0]*1e6
echo "decision_pos_ns = $&decision_pos_ns"
echo "decision_neg_ns = $&decision_neg_ns"
echo "wrong_decisions = $&wrong"
echo "unreset_outputs = $&unreset"
echo "kickback_mv = $&kickback_mv"
echo "power_uw = $&power_uw"
.endc

.end
