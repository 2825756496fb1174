* ============================================================================
* ota1.sp  -  stage-1 MDAC amplifier, current-buffer compensated
* ============================================================================

.subckt ota1 inp inn outp outn cmc vbc ib vdd vss

* Sizes follow the two-stage design procedure, step number in brackets:
* (1) noise, (2) offset and beta, (3) GBW and Ck, (4) slew and currents,
* (5) phase margin and gm5, (6) current buffer, (7) DC gain.
* The pMOS unit is 2u/1u at 2.5 uA, so the mirror ratios read as finger counts.

* ----------------------------------------------------------------------------
* bias input and tail
* ----------------------------------------------------------------------------
* (4) 10 uA from the bias tree ends here, four units
xmb   ib   ib   vdd  vdd sg13_lv_pmos w=8u   l=1u   ng=4  ad=1.52p as=2.12p pd=9.52u ps=14.12u
* (4) tail 10 uA: 5 uA a side moves 100 fF at 0.05 V/ns
xmt   tail ib   vdd  vdd sg13_lv_pmos w=8u   l=1u   ng=4  ad=1.52p as=2.12p pd=9.52u ps=14.12u

* ----------------------------------------------------------------------------
* input pair
* ----------------------------------------------------------------------------
* (2) 14.4 um2 a device: sigma 0.82 mV for the pair, 3 sigma 3.7 mV with
* the sinks and loads; cgg 65 fF keeps beta at 0.40
* (1) gm 95 uS at slow_hot, far above the 2 uS noise floor
xm1   ap   inp  tail vdd sg13_lv_pmos w=24u  l=0.6u ng=8  ad=4.56p as=5.46p pd=27.04u ps=33.64u
xm2   an   inn  tail vdd sg13_lv_pmos w=24u  l=0.6u ng=8  ad=4.56p as=5.46p pd=27.04u ps=33.64u

* ----------------------------------------------------------------------------
* folded sinks and common-gate buffer
* ----------------------------------------------------------------------------
* (2) 15 uA at gm/Id 7.5, 54 um2 so the sinks add 0.8 mV sigma;
* (7) L = 6u for output resistance at 0.2 V headroom
xm3p  ap   vn3  vss  vss sg13_lv_nmos w=9u   l=6u   ng=6  ad=1.71p as=2.16p pd=11.28u ps=14.88u
xm3n  an   vn3  vss  vss sg13_lv_nmos w=9u   l=6u   ng=6  ad=1.71p as=2.16p pd=11.28u ps=14.88u
* (6) 10 uA in weak inversion gives gm9 = 2.0 gm1,2 at every corner
xm9p  bp   vn9  ap   vss sg13_lv_nmos w=12u  l=0.5u ng=4  ad=2.28p as=3.18p pd=13.52u ps=20.12u
xm9n  bn   vn9  an   vss sg13_lv_nmos w=12u  l=0.5u ng=4  ad=2.28p as=3.18p pd=13.52u ps=20.12u

* ----------------------------------------------------------------------------
* first-stage loads
* ----------------------------------------------------------------------------
* (2) 7.5 uA at gm/Id 6 from a 4u-long family, 0.2 mV sigma at the input
xm4p  bp   vp4  vdd  vdd sg13_lv_pmos w=7.8u l=4u   ng=3  ad=1.872p as=1.872p pd=11.84u ps=11.84u
xm4n  bn   vp4  vdd  vdd sg13_lv_pmos w=7.8u l=4u   ng=3  ad=1.872p as=1.872p pd=11.84u ps=11.84u
* 2.5 uA a side under common-mode control; short so that vpc stays fast
xmcp  bp   vpc  vdd  vdd sg13_lv_pmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcn  bn   vpc  vdd  vdd sg13_lv_pmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* output stage
* ----------------------------------------------------------------------------
* (5) 40 uA, gm5 230 uS at slow_hot (2.4 gm1,2) for 63 degrees;
* (7) L = 1u for an intrinsic gain near 30
xm5p  outp bp   vss  vss sg13_lv_nmos w=3.2u l=1u   ng=2  ad=0.608p as=1.088p pd=3.96u ps=7.76u
xm5n  outn bn   vss  vss sg13_lv_nmos w=3.2u l=1u   ng=2  ad=0.608p as=1.088p pd=3.96u ps=7.76u
* (4) 40 uA a side slews 0.7 pF by 0.2 V in 5 ns, sixteen units
xm8p  outp ib   vdd  vdd sg13_lv_pmos w=32u  l=1u   ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
xm8n  outn ib   vdd  vdd sg13_lv_pmos w=32u  l=1u   ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u

* ----------------------------------------------------------------------------
* compensation
* ----------------------------------------------------------------------------
* (3) 115 fF: beta gm1,2 / (2 pi Ck) puts the loop crossover near 44 MHz
* at slow_hot, above the 40 MHz floor. The expression for CkI gives 45 fF
* there, but at 100 fF the fast_cold crossover (82 MHz) left 53 degrees.
xckp  outp ap   cap_cmim w=8.7u l=8.7u
xckn  outn an   cap_cmim w=8.7u l=8.7u

* ----------------------------------------------------------------------------
* common-mode control
* ----------------------------------------------------------------------------
* cmc rises with the output common mode, so it is inverted once through
* the vpc mirror: more current in xmc gives more current into bp and bn,
* which pulls the outputs down.
* 2.5 uA at gm/Id 10 sets the loop crossover near half the differential one
xmc   vpc  cmc  vss  vss sg13_lv_nmos w=1u   l=2u   ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd   vpc  vpc  vdd  vdd sg13_lv_pmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* bias legs
* ----------------------------------------------------------------------------
* sink bias through a replica of the cascode, so xm3r sees the drain voltage of xm3p
xml3  vn3  ib   vdd  vdd sg13_lv_pmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9r  vn3  vn9  l3s  vss sg13_lv_nmos w=3u   l=0.5u ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm3r  l3s  vn3  vss  vss sg13_lv_nmos w=1.5u l=6u   ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u

* load bias, 2.5 uA from the sink family
xm4d  vp4  vp4  vdd  vdd sg13_lv_pmos w=2.6u l=4u   ng=1  ad=0.884p as=0.884p pd=5.88u ps=5.88u
xm9x  vp4  vn9  l4s  vss sg13_lv_nmos w=3u   l=0.5u ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm3x  l4s  vn3  vss  vss sg13_lv_nmos w=1.5u l=6u   ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u

* cascode gate: 0.5/5 diode at 2.5 uA keeps ap between 0.23 and 0.33 V
xml9  vn9  ib   vdd  vdd sg13_lv_pmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9d  vn9  vn9  vss  vss sg13_lv_nmos w=0.5u l=5u   ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vbc: replica of xmc at its nominal 2.5 uA
xmlr  vbc  ib   vdd  vdd sg13_lv_pmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmr   vbc  vbc  vss  vss sg13_lv_nmos w=1u   l=2u   ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------------
cwap  ap   vss  3f
cwan  an   vss  3f
cwbp  bp   vss  3f
cwbn  bn   vss  3f
cwop  outp vss  4f
cwon  outn vss  4f
cwtl  tail vss  3f
cwvpc vpc  vss  1f
cwcmc cmc  vss  1f
cwib  ib   vss  2f

.ends ota1
