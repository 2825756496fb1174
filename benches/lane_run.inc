* ============================================================================
* lane_run.inc  -  bench record and waves of a lane transient
* ============================================================================
* Included after the deck's own control block, which runs the transient and
* starts record.txt.

.control
let half = vsupply/2
meas tran first_fall when v(xadc.p1e)=$&half fall=1 from=$&period
echo "period_s $&period" >> record.txt
echo "first_fall_s $&first_fall" >> record.txt
echo "first_sample $&first_sample" >> record.txt
echo "samples $&samples" >> record.txt
echo "vdd $&vsupply" >> record.txt

set wr_singlescale
set wr_vecnames
wrdata bits.txt v(clk) v(b1hi) v(b1lo) v(b2hi) v(b2lo) v(b3hi) v(b3lo) v(b4hi) v(b4lo)
+ v(fhi) v(fmid) v(flo)
wrdata outputs.txt v(xadc.p1e) v(xadc.p2e) v(xadc.vcm) v(xadc.r1p) v(xadc.r1n)
+ v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n)
.endc
.include benches/cpu.inc
