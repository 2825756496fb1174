* herpipe lane cost, ten clock cycles of the sine input
* ============================================================================
* cycles.sp  -  whole-lane transient of ten clock cycles
* ============================================================================

.param period       = {1/15e6}
.param signal_bin   = 61
.param samples      = 128
.param first_sample = 4
.param fin          = {signal_bin/samples/period}
.param amplitude    = {0.2*pwr(10, -0.5/20)}
.param tstop        = {10*period}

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

.csparam period  = {period}
.csparam vsupply = {vdd}

.include benches/transient.inc
.tran {period/8} {tstop} 0 0.1n

.control
save v(b1hi) i(vdd)
run

* supply power over cycles 3 to 10, after the start
let t_from = 2*period
meas tran idd avg i(vdd) from=$&t_from
let supply_mw = -1e3*vsupply*idd
echo "supply_mw = $&supply_mw"
.endc
.include benches/cpu.inc

.end
