* ============================================================================
* transient.inc  -  simulator settings of every lane and stage transient
* ============================================================================
* The kit's PSP and r3_cmc models do no voltage limiting, so a Newton step
* that spans a switching event can drive its iterates to kilovolts and then
* to NaN, from which ngspice never recovers ("timestep too small", naming
* refp only because it is the first free node). The decks hold the step to
* 0.1 ns (.tran's last argument) and drive the clock as a PWL (clock.inc).
* With that, reltol = 1e-3 and KLU ran 16 of 16 twenty-period lane runs at
* the four corners with no iterate above 19 V, at 15 s of CPU a period
* against 21 s for reltol = 1e-4 with a pulse clock, which failed 2 of 16.
* With the extracted core, the gear rule still stopped the ramp at fast_cold
* at 2.169 us, and the plain trapezoidal rule the ramp at typical at
* 0.234 us; the trapezoidal rule with a little damping (xmu 0.45, where 0.5
* is the plain rule) ran past both (doc/failures.rst, 4.4).
.option reltol=1e-3 klu method=trap xmu=0.45
