herpipe model deck: comparator offset against the +Vref/4 threshold
* ============================================================================
* model_comparator.sp  -  comparator offset for the lane model
* ============================================================================
* Run by herpipe/model/bench.py, which puts the corner's models and cells in
* front of it. The differential input ramps slowly across the 0.1 V
* threshold, by 0.48 mV a latch period.

.param period = 66.667n
.param levels = 25

vdd vdd 0 {vdd}
vss vss 0 0

* latch at 15 MHz, rising at 10 ns + k * 66.667 ns
vlatch latchs 0 pulse(0 {vdd} 10n 0.5n 0.5n 33n 66.667n)
rlatch latchs latch 50

* the differential input ramps from 6 mV under the threshold to 6 mV over it
.param span = {levels*period}
vinp inps 0 pwl(0 {0.6 + 0.047} {span} {0.6 + 0.053})
vinn inns 0 pwl(0 {0.6 - 0.047} {span} {0.6 - 0.053})
vthp thps 0 0.65
vthn thns 0 0.55
rinp inps inp 50
rinn inns inn 50
rthp thps thp 50
rthn thns thn 50
cthp thp 0 1p
cthn thn 0 1p

xdut inp inn thp thn latch q qb vdd vss comparator

* DAC decode gates and one flip-flop input on each output
cq  q  0 10f
cqb qb 0 10f

.csparam period = {period}
.csparam levels = {levels}
.csparam span = {span}
.csparam vsupply = {vdd}

.control
set num_threads=1
save v(latch) v(q) v(qb)
tran 0.05n $&span 0 0.05n
let vh = vsupply/2

* the first latch period in which q wins, read 10 ns after the latch rises
let first = -1
let flips = 0
let last = 0
let k = 0
while k < levels
  let ts = 10n + k*period + 10n
  meas tran qs  find v(q)  at=$&ts
  meas tran qbs find v(qb) at=$&ts
  let won = qs gt vh
  if (qs gt vh) = (qbs gt vh)
    echo "undecided at level $&k"
    let flips = flips + 100
  end
  if won ne last
    let flips = flips + 1
    if first < 0
      let first = k
    end
  end
  let last = won
  let k = k + 1
end
* offset: the input halfway between the last period that q lost and the first it won
let rise_first = 10n + first*period
let offset_mv = -6 + 12*(rise_first - period/2)/span
echo "decision_changes = $&flips"
echo "offset_mv = $&offset_mv"
.endc
.include benches/cpu.inc

.end
