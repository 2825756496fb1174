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
* (2) 14.4 um2 a device, cgg 65 fF for beta 0.40. With the sinks, loads and
* the common-mode mirror the input offset is 0.90 mV sigma (ota1 alone with
* its output common mode held at vcm, 30 seeds at slow_cold).
* (1) gm 95 uS at slow_hot, far above the 2 uS noise floor
xm1   ap   inp  tail vdd sg13_lv_pmos w=24u  l=0.6u ng=8  ad=4.56p as=5.46p pd=27.04u ps=33.64u
xm2   an   inn  tail vdd sg13_lv_pmos w=24u  l=0.6u ng=8  ad=4.56p as=5.46p pd=27.04u ps=33.64u

* ----------------------------------------------------------------------------
* folded sinks and common-gate buffer
* ----------------------------------------------------------------------------
* (2) 15 uA at gm/Id 7.5, 216 um2; at 54 um2 the sinks and loads set a
* quarter of the offset variance
* (7) L = 12u for output resistance at 0.2 V headroom
xm3p  ap   vn3  vss  vss sg13_lv_nmos w=18u  l=12u  ng=12  ad=3.42p as=3.87p pd=22.56u ps=26.16u
xm3n  an   vn3  vss  vss sg13_lv_nmos w=18u  l=12u  ng=12  ad=3.42p as=3.87p pd=22.56u ps=26.16u
* (6) 10 uA in weak inversion gives gm9 = 2.0 gm1,2 at every corner
xm9p  bp   vn9  ap   vss sg13_lv_nmos w=12u  l=0.5u ng=4  ad=2.28p as=3.18p pd=13.52u ps=20.12u
xm9n  bn   vn9  an   vss sg13_lv_nmos w=12u  l=0.5u ng=4  ad=2.28p as=3.18p pd=13.52u ps=20.12u

* ----------------------------------------------------------------------------
* first-stage loads
* ----------------------------------------------------------------------------
* (2) 7.5 uA at gm/Id 6 from an 8u-long family, 125 um2
xm4p  bp   vp4  vdd  vdd sg13_lv_pmos w=15.6u l=8u  ng=6  ad=2.964p as=3.744p pd=17.88u ps=23.68u
xm4n  bn   vp4  vdd  vdd sg13_lv_pmos w=15.6u l=8u  ng=6  ad=2.964p as=3.744p pd=17.88u ps=23.68u
* 2.5 uA a side under common-mode control. The loop's correction current
* flows here, so their mismatch sets a fifth of the offset variance at
* 2u/1u; 2u/2u halves that and keeps vpc fast enough with xmd below.
xmcp  bp   vpc  vdd  vdd sg13_lv_pmos w=2u   l=2u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcn  bn   vpc  vdd  vdd sg13_lv_pmos w=2u   l=2u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u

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
* (3) 131 fF, 1.5 to 1.7 times the CkI expression (77 fF at fast_cold to
* 87 fF at slow_hot, wcs caps); the expression's own model needs 112 to
* 126 fF for 60 degrees at unity feedback (herpipe/compensation.py). At CkI
* the loop margin falls to 41 degrees at fast_cold (schematic), and doubling
* gm5 only brings fast_cold to 47, because xm5's gate adds to C1. The
* drawn core adds 40 fF of wiring to ap and an, which took fast_cold from
* 59 to 53 degrees at 115 fF; 131 fF gives 59 again (loops_stage1).
xckp  outp ap   cap_cmim w=9.3u l=9.3u
xckn  outn an   cap_cmim w=9.3u l=9.3u

* ----------------------------------------------------------------------------
* common-mode control
* ----------------------------------------------------------------------------
* cmc rises with the output common mode, so it is inverted once through
* the vpc mirror: more current in xmc gives more current into bp and bn,
* which pulls the outputs down.
* xmd is three times xmcp, so xmc carries 7.5 uA and the loop gain is a
* third of a 1:1 mirror's: 56 degrees of CMFB margin at fast_cold with the
* 2u/2u loads, where 1:1 left 40
xmc   vpc  cmc  vss  vss sg13_lv_nmos w=3u   l=2u   ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmd   vpc  vpc  vdd  vdd sg13_lv_pmos w=6u   l=2u   ng=1  ad=2.04p as=2.04p pd=12.68u ps=12.68u

* ----------------------------------------------------------------------------
* bias legs
* ----------------------------------------------------------------------------
* sink bias through a replica of the cascode, so xm3r sees the drain voltage of xm3p
xml3  vn3  ib   vdd  vdd sg13_lv_pmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9r  vn3  vn9  l3s  vss sg13_lv_nmos w=3u   l=0.5u ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm3r  l3s  vn3  vss  vss sg13_lv_nmos w=3u   l=12u  ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u

* load bias, 2.5 uA from the sink family
xm4d  vp4  vp4  vdd  vdd sg13_lv_pmos w=5.2u l=8u   ng=1  ad=1.768p as=1.768p pd=11.08u ps=11.08u
xm9x  vp4  vn9  l4s  vss sg13_lv_nmos w=3u   l=0.5u ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm3x  l4s  vn3  vss  vss sg13_lv_nmos w=3u   l=12u  ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u

* cascode gate: 0.5/5 diode at 2.5 uA keeps ap between 0.23 and 0.33 V
xml9  vn9  ib   vdd  vdd sg13_lv_pmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9d  vn9  vn9  vss  vss sg13_lv_nmos w=0.5u l=5u   ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vbc: half-circuit replica, its common-mode input tied to its own output
* The replica closes the same inversion as the CMFB (output, xmr, vpcr,
* xmcr, br, xm5r), so vbc settles where one side of the first stage
* balances, which is the cmc that the amplifier needs.
xmtr  tr   ib   vdd  vdd sg13_lv_pmos w=4u   l=1u   ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u
* a cascode on each input holds the tail copy at the tail's drain voltage
xmkra ar   inp  tr   vdd sg13_lv_pmos w=1u   l=0.5u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmkrb ar   inn  tr   vdd sg13_lv_pmos w=1u   l=0.5u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3rr ar   vn3  vss  vss sg13_lv_nmos w=18u  l=12u  ng=12  ad=3.42p as=3.87p pd=22.56u ps=26.16u
xm9rr br   vn9  ar   vss sg13_lv_nmos w=12u  l=0.5u ng=4  ad=2.28p as=3.18p pd=13.52u ps=20.12u
xm4rr br   vp4  vdd  vdd sg13_lv_pmos w=15.6u l=8u  ng=6  ad=2.964p as=3.744p pd=17.88u ps=23.68u
xmcr  br   vpcr vdd  vdd sg13_lv_pmos w=2u   l=2u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
* output copy at an eighth of the current; xm5r is wide because its drain sits
* at vbc, not vcm, and at this width br lands where bp is: vbc is within
* 0.7 mV of the cmc needed at typical, slow_hot and fast_cold and 5.8 mV at
* slow_cold (DC sweep of ota1 alone)
xm5r  vbc  br   vss  vss sg13_lv_nmos w=3.6u l=1u   ng=1  ad=1.224p as=1.224p pd=7.88u ps=7.88u
xm8r  vbc  ib   vdd  vdd sg13_lv_pmos w=4u   l=1u   ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmr   vpcr vbc  vss  vss sg13_lv_nmos w=3u   l=2u   ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmdr  vpcr vpcr vdd  vdd sg13_lv_pmos w=6u   l=2u   ng=1  ad=2.04p as=2.04p pd=12.68u ps=12.68u
* Miller capacitor: the replica loop has two high-impedance nodes (br, vbc)
xcmr  vbc  br   cap_cmim w=8.1u l=8.1u

.ends ota1
