* ============================================================================
* flash.sp  -  2-bit flash closing the lane
* ============================================================================

.subckt flash inp inn fhi fmid flo latch tap50 vcm tap70 vdd vss

* thresholds at +Vref/2, 0 and -Vref/2
xchi  inp inn tap70 tap50 latch fhi  fhib  vdd vss   comparator
xcmid inp inn vcm   vcm   latch fmid fmidb vdd vss   comparator
xclo  inp inn tap50 tap70 latch flo  flob  vdd vss   comparator

.ends flash
