* ============================================================================
* caps1.sp  -  stage-1 MDAC capacitor array
* ============================================================================
.subckt caps1 bsp bsn bfp bfn tp tn vss

* sampling capacitors, 150 fF per side
* 7.02 um square gives 75 fF with the fringe term of cap_cmim
xcs1p tp bsp cap_cmim w=7.02u l=7.02u
xcs2p tp bsp cap_cmim w=7.02u l=7.02u
xcs1n tn bsn cap_cmim w=7.02u l=7.02u
xcs2n tn bsn cap_cmim w=7.02u l=7.02u

* feedback capacitors, 150 fF per side
xcf1p tp bfp cap_cmim w=7.02u l=7.02u
xcf2p tp bfp cap_cmim w=7.02u l=7.02u
xcf1n tn bfn cap_cmim w=7.02u l=7.02u
xcf2n tn bfn cap_cmim w=7.02u l=7.02u

.ends caps1
