* herpipe sine testbench, 7.148 MHz at -0.5 dBFS, 128 coherent samples
* ============================================================================
* sine.sp  -  whole-lane SNDR and power at 15 MS/s
* ============================================================================

.param period       = {1/15e6}
.param signal_bin   = 61
.param samples      = 128
.param first_sample = 7
.param fin          = {signal_bin/samples/period}
.param amplitude    = {0.2*pwr(10, -0.5/20)}
.param tstop        = {(first_sample + samples + 4.5)*period}

vdd   vdd   0     {vdd}
.param clock_delay = 0
.include benches/clock.inc
vinp  inps  0     sin(0.6 {amplitude} {fin})
vinn  inns  0     sin(0.6 {-amplitude} {fin})

.include benches/lane.inc
.include benches/lane_start.inc

* ============================================================================
* run
* ============================================================================

.csparam period       = {period}
.csparam samples      = {samples}
.csparam first_sample = {first_sample}
.csparam signal_bin   = {signal_bin}
.csparam vsupply      = {vdd}

.include benches/transient.inc
* reltol 1e-4 here: at 1e-3 four of the 128 codes moved by one LSB and the
* SNDR by 0.43 dB against this setting (doc/design_review.rst, section 4)
.option reltol=1e-4
.tran {period/8} {tstop} 0 0.1n

.control
save v(clk) v(b1hi) v(b1lo) v(b2hi) v(b2lo) v(b3hi) v(b3lo) v(b4hi) v(b4lo)
+    v(fhi) v(fmid) v(flo) v(xadc.p1e) v(xadc.p2e) v(xadc.vcm)
+    v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n)
+    v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n) i(vdd) i(vrefp) i(vrefn) v(ibs)
run

* power over the record, from every bench source
let t_from = (first_sample + 1)*period
let t_to   = (first_sample + samples + 1)*period
meas tran idd    avg i(vdd)   from=$&t_from to=$&t_to
meas tran irefp  avg i(vrefp) from=$&t_from to=$&t_to
meas tran irefn  avg i(vrefn) from=$&t_from to=$&t_to
meas tran vbias  avg v(ibs)   from=$&t_from to=$&t_to
let power_mw = 1e3*(-vsupply*idd - 0.8*irefp - 0.4*irefn + 20e-6*vbias)
echo "power_mw = $&power_mw"
echo "signal_bin $&signal_bin" > record.txt
.endc

.include benches/lane_run.inc

.end
