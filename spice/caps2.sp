* ============================================================================
* caps2.sp  -  stage 2 to 4 MDAC capacitor array
* ============================================================================
.subckt caps2 bsp bsn bfp bfn tp tn vss

* sampling capacitors, 75 fF per side
* 4.95 um square gives 37.5 fF with the fringe term of cap_cmim
xcs1p tp bsp cap_cmim w=4.95u l=4.95u
xcs2p tp bsp cap_cmim w=4.95u l=4.95u
xcs1n tn bsn cap_cmim w=4.95u l=4.95u
xcs2n tn bsn cap_cmim w=4.95u l=4.95u

* feedback capacitors, 75 fF per side
xcf1p tp bfp cap_cmim w=4.95u l=4.95u
xcf2p tp bfp cap_cmim w=4.95u l=4.95u
xcf1n tn bfn cap_cmim w=4.95u l=4.95u
xcf2n tn bfn cap_cmim w=4.95u l=4.95u

* estimated wire loads
cwbsp bsp vss 2f
cwbsn bsn vss 2f
cwbfp bfp vss 2f
cwbfn bfn vss 2f
cwtp  tp  vss 2f
cwtn  tn  vss 2f

.ends caps2
