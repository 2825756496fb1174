* ============================================================================
* ota2.sp  -  stages 2 to 4 MDAC amplifier, current-buffer compensated
* ============================================================================

.subckt ota2 inp inn outp outn cmc vbc ib vdd vss

* ota1 at half the first-stage current and about 0.6 of its load, step
* numbers as in ota1: (2) offset and beta, (3) GBW and Ck, (4) slew and
* currents, (5) phase margin and gm5, (6) current buffer, (7) DC gain.

* ----------------------------------------------------------------------------
* bias input and tail
* ----------------------------------------------------------------------------
xmb   ib   ib   vdd  vdd sg13_lv_pmos w=8u   l=1u   ng=4  ad=1.52p as=2.12p pd=9.52u ps=14.12u
* (4) half of ota1: 2.5 uA a side
xmt   tail ib   vdd  vdd sg13_lv_pmos w=4u   l=1u   ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u

* ----------------------------------------------------------------------------
* input pair
* ----------------------------------------------------------------------------
* (2) half of ota1, cgg 33 fF for beta 0.40 against caps2
xm1   ap   inp  tail vdd sg13_lv_pmos w=12u  l=0.6u ng=4  ad=2.28p as=3.18p pd=13.52u ps=20.12u
xm2   an   inn  tail vdd sg13_lv_pmos w=12u  l=0.6u ng=4  ad=2.28p as=3.18p pd=13.52u ps=20.12u

* ----------------------------------------------------------------------------
* folded sinks and common-gate buffer
* ----------------------------------------------------------------------------
* (7) 7.5 uA, same density and length as ota1
xm3p  ap   vn3  vss  vss sg13_lv_nmos w=4.5u l=6u   ng=3  ad=1.08p as=1.08p pd=7.44u ps=7.44u
xm3n  an   vn3  vss  vss sg13_lv_nmos w=4.5u l=6u   ng=3  ad=1.08p as=1.08p pd=7.44u ps=7.44u
* (6) 5 uA for gm9 = 2 gm1,2
xm9p  bp   vn9  ap   vss sg13_lv_nmos w=6u   l=0.5u ng=2  ad=1.14p as=2.04p pd=6.76u ps=13.36u
xm9n  bn   vn9  an   vss sg13_lv_nmos w=6u   l=0.5u ng=2  ad=1.14p as=2.04p pd=6.76u ps=13.36u

* ----------------------------------------------------------------------------
* first-stage loads
* ----------------------------------------------------------------------------
* (2) 3.75 uA, one and a half units of the 4u-long family
xm4p  bp   vp4  vdd  vdd sg13_lv_pmos w=3.9u l=4u   ng=1  ad=1.326p as=1.326p pd=8.48u ps=8.48u
xm4n  bn   vp4  vdd  vdd sg13_lv_pmos w=3.9u l=4u   ng=1  ad=1.326p as=1.326p pd=8.48u ps=8.48u
* 1.25 uA a side under common-mode control
xmcp  bp   vpc  vdd  vdd sg13_lv_pmos w=1u   l=1u   ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcn  bn   vpc  vdd  vdd sg13_lv_pmos w=1u   l=1u   ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* output stage
* ----------------------------------------------------------------------------
* (5) 30 uA, 0.75 of ota1, because the load is 0.6 of stage 1's while gm1,2 halves
xm5p  outp bp   vss  vss sg13_lv_nmos w=2.4u l=1u   ng=2  ad=0.456p as=0.816p pd=3.16u ps=6.16u
xm5n  outn bn   vss  vss sg13_lv_nmos w=2.4u l=1u   ng=2  ad=0.456p as=0.816p pd=3.16u ps=6.16u
* (4) twelve units
xm8p  outp ib   vdd  vdd sg13_lv_pmos w=24u  l=1u   ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xm8n  outn ib   vdd  vdd sg13_lv_pmos w=24u  l=1u   ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u

* ----------------------------------------------------------------------------
* compensation
* ----------------------------------------------------------------------------
* (3) 60 fF: 43 MHz loop crossover at slow_hot, 62 degrees at fast_cold;
* 1.1 to 1.35 times the CkI expression (47 to 49 fF over the corners,
* herpipe/compensation.py), whose own model needs 70 to 72 fF at unity feedback
xckp  outp ap   cap_cmim w=6.25u l=6.25u
xckn  outn an   cap_cmim w=6.25u l=6.25u

* ----------------------------------------------------------------------------
* common-mode control
* ----------------------------------------------------------------------------
* inverted once through the vpc mirror, as in ota1, at half its current
xmc   vpc  cmc  vss  vss sg13_lv_nmos w=0.5u l=2u   ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd   vpc  vpc  vdd  vdd sg13_lv_pmos w=1u   l=1u   ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* bias legs
* ----------------------------------------------------------------------------
xml3  vn3  ib   vdd  vdd sg13_lv_pmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9r  vn3  vn9  l3s  vss sg13_lv_nmos w=3u   l=0.5u ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm3r  l3s  vn3  vss  vss sg13_lv_nmos w=1.5u l=6u   ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u

xm4d  vp4  vp4  vdd  vdd sg13_lv_pmos w=2.6u l=4u   ng=1  ad=0.884p as=0.884p pd=5.88u ps=5.88u
xm9x  vp4  vn9  l4s  vss sg13_lv_nmos w=3u   l=0.5u ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm3x  l4s  vn3  vss  vss sg13_lv_nmos w=1.5u l=6u   ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u

xml9  vn9  ib   vdd  vdd sg13_lv_pmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9d  vn9  vn9  vss  vss sg13_lv_nmos w=0.5u l=5u   ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vbc: half-circuit replica as in ota1, at ota2's currents
xmtr  tr   ib   vdd  vdd sg13_lv_pmos w=2u   l=1u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmkra ar   inp  tr   vdd sg13_lv_pmos w=1u   l=0.5u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmkrb ar   inn  tr   vdd sg13_lv_pmos w=1u   l=0.5u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3rr ar   vn3  vss  vss sg13_lv_nmos w=4.5u l=6u   ng=3  ad=1.08p as=1.08p pd=7.44u ps=7.44u
xm9rr br   vn9  ar   vss sg13_lv_nmos w=6u   l=0.5u ng=2  ad=1.14p as=2.04p pd=6.76u ps=13.36u
xm4rr br   vp4  vdd  vdd sg13_lv_pmos w=3.9u l=4u   ng=1  ad=1.326p as=1.326p pd=8.48u ps=8.48u
xmcr  br   vpcr vdd  vdd sg13_lv_pmos w=1u   l=1u   ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output copy at a sixth of the current; xm5r is wide because its drain sits
* at vbc, not vcm, and at this density br lands where bp is (DC sweep, four corners)
xm5r  vbc  br   vss  vss sg13_lv_nmos w=1.2u l=1u   ng=1  ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm8r  vbc  ib   vdd  vdd sg13_lv_pmos w=4u   l=1u   ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmr   vpcr vbc  vss  vss sg13_lv_nmos w=0.5u l=2u   ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdr  vpcr vpcr vdd  vdd sg13_lv_pmos w=1u   l=1u   ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Miller capacitor: the replica loop has two high-impedance nodes (br, vbc)
xcmr  vbc  br   cap_cmim w=8.1u l=8.1u

* ----------------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------------
cwap  ap   vss  2f
cwan  an   vss  2f
cwbp  bp   vss  2f
cwbn  bn   vss  2f
cwop  outp vss  3f
cwon  outn vss  3f
cwtl  tail vss  2f
cwvpc vpc  vss  1f
cwcmc cmc  vss  1f
cwib  ib   vss  2f
cwbr  br   vss  1f
cwvbc vbc  vss  2f

.ends ota2
