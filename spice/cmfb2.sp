* ============================================================================
* cmfb2.sp  -  stages 2 to 4 switched-capacitor common-mode feedback
* ============================================================================

.subckt cmfb2 outp outn cmc vcm vbc p1 p1b p2 p2b vdd vss

* The switched capacitors meet the outputs only in the sampling phase (p1),
* so the amplify phase carries the sensing capacitors alone. Either phase
* order works because the cell keys on its own p1 and p2.

* ----------------------------------------------------------------------------
* capacitors, top plate toward cmc
* ----------------------------------------------------------------------------
* 25 fF: 0.85 of the cmc swing reaches xmc against its 6 fF gate, a
* sixth of the caps2 load
xccp  cmc  outp cap_cmim w=4u l=4u
xccn  cmc  outn cap_cmim w=4u l=4u
* equal to the sensing capacitors: the common-mode error halves every cycle
xcsp  sp   bp   cap_cmim w=4u l=4u
xcsn  sn   bn   cap_cmim w=4u l=4u

* ----------------------------------------------------------------------------
* refresh to vcm and vbc in the amplify phase
* ----------------------------------------------------------------------------
* minimum gates: 1 ns time constants on 25 fF, little charge on cmc
xn1p  bp   p2   vcm  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1p  bp   p2b  vcm  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1n  bn   p2   vcm  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1n  bn   p2b  vcm  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2p  sp   p2   vbc  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp2p  sp   p2b  vbc  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2n  sn   p2   vbc  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp2n  sn   p2b  vbc  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* share with the sensing capacitors in the sampling phase
* ----------------------------------------------------------------------------
xn3p  bp   p1   outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3p  bp   p1b  outp vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3n  bn   p1   outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp3n  bn   p1b  outn vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* cmc sits at 0.36 to 0.47 V, so an nMOS alone passes it. A pMOS beside it
* fed its overlap charge onto cmc as p1b rose, which left 8 to 12 mV of
* output common-mode error in the amplify phase.
xn4p  sp   p1   cmc  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn4n  sn   p1   cmc  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ----------------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------------
cwcmc cmc  vss  2f
cwsp  sp   vss  1f
cwsn  sn   vss  1f
cwbp  bp   vss  1f
cwbn  bn   vss  1f

.ends cmfb2
