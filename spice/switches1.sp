* ============================================================================
* switches1.sp  -  stage-1 MDAC switches and DAC decode
* ============================================================================
.subckt switches1 vinp vinn bsp bsn bfp bfn tp tn outp outn refp refn vcm vcmi
+ hq hqb lq lqb p1 p1b p1e p1eb p2 p2b vdd vss

* ----------------------------------------------------------------------------
* input sampling
* ----------------------------------------------------------------------------
* The pMOS wells (wip, win) follow their input while the switch is on and
* sit at vdd while it is off. With the well on vdd the gate reaches 6.6 kohm
* at 0.55 V (slow_cold), against 2.2 kohm with the well at the signal. A well
* tied to the input for good is forward-biased in p2, when a bottom plate
* carries refp above a low input.
xminsp  vinp p1  bsp vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u   $ 150 fF in 0.33 ns, slow_cold
xmipsp  vinp p1b bsp wip  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u   $ twice the nMOS, mobility
xminfp  vinp p1  bfp vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u   $ as xminsp
xmipfp  vinp p1b bfp wip  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u   $ as xmipsp
xminsn  vinn p1  bsn vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u   $ as xminsp
xmipsn  vinn p1b bsn win  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u   $ as xmipsp
xminfn  vinn p1  bfn vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u   $ as xminsp
xmipfn  vinn p1b bfn win  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u   $ as xmipsp

* input well ties
* The ties to the input are long and weak, so each well falls more slowly
* than its bottom plates at the start of p1. The tie to vdd takes over as
* p1 falls, 1.2 ns before p2 can raise a bottom plate to refp. The tie
* pMOS sit in vdd wells of their own.
xmwipn  wip  p1  vinp vss  sg13_lv_nmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ about 1.5 ns on the well
xmwipp  wip  p1b vinp vdd  sg13_lv_pmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ upper half of the range
xmwipv  wip  p1  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ well at vdd within 0.6 ns
xmwinn  win  p1  vinn vss  sg13_lv_nmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as xmwipn
xmwinp  win  p1b vinn vdd  sg13_lv_pmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as xmwipp
xmwinv  win  p1  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ as xmwipv

* ----------------------------------------------------------------------------
* summing-node reset and output short
* ----------------------------------------------------------------------------
* drains face the summing nodes
xmcmp   tp   p1e  vcmi vss  sg13_lv_nmos w=3u  l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ 650 ohm, 5 to 8 mV step
xmcmn   tn   p1e  vcmi vss  sg13_lv_nmos w=3u  l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ as xmcmp

* At slow_cold both devices sit near threshold at 0.6 V, and the open-loop
* amplifier held 0.17 V across a 4 um short; four times the width leaves 0.07 V.
xmshn   outp p1e  outn vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u   $ 0.07 V left at slow_cold, not 0.17
xmshp   outp p1eb outn vdd  sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=6.68p pd=38.08u ps=42.68u   $ twice the nMOS, mobility

* ----------------------------------------------------------------------------
* flip-around feedback
* ----------------------------------------------------------------------------
* Sits inside the OTA loop, in series with Cf. The pMOS wells (wfp, wfn)
* follow the output in p2 and sit at vdd in p1, when bfp tracks the input
* above the reset output.
xmfnp   bfp  p2   outp vss  sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u $ pole near 0.7 GHz, slow_cold
xmfpp   bfp  p2b  outp wfp  sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u $ twice the nMOS, mobility
xmfnn   bfn  p2   outn vss  sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u $ as xmfnp
xmfpn   bfn  p2b  outn wfn  sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u $ as xmfpp

* feedback well ties, as at the input
xmwfpn  wfp  p2  outp vss  sg13_lv_nmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as xmwipn
xmwfpp  wfp  p2b outp vdd  sg13_lv_pmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as xmwipp
xmwfpv  wfp  p2  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ as xmwipv
xmwfnn  wfn  p2  outn vss  sg13_lv_nmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as xmwipn
xmwfnp  wfn  p2b outn vdd  sg13_lv_pmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as xmwipp
xmwfnv  wfn  p2  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ as xmwipv

* ----------------------------------------------------------------------------
* reference switches
* ----------------------------------------------------------------------------
* the pMOS carries refp (0.8 V), the nMOS has 0.3 V of drive there
xmrpnp  bsp  up     refp vss  sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ minimum useful finger
xmrppp  bsp  up_b   refp vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.8u ps=25.4u   $ 530 ohm, slow_cold
xmrpnn  bsn  down   refp vss  sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ as xmrpnp
xmrppn  bsn  down_b refp vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.8u ps=25.4u   $ as xmrppp

* the nMOS carries refn (0.4 V)
xmrnnp  bsp  down   refn vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u   $ 680 ohm, slow_cold
xmrnpp  bsp  down_b refn vdd  sg13_lv_pmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ minimum useful finger
xmrnnn  bsn  up     refn vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u   $ as xmrnnp
xmrnpn  bsn  up_b   refn vdd  sg13_lv_pmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ as xmrnpp

* vcm (0.6 V) is where both devices are weakest. The shared pMOS well (wvc)
* follows vcm while mid is asserted and sits at vdd otherwise, when a bottom
* plate can carry refp.
xmvnp   bsp  mid    vcm  vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u   $ input size, same level
xmvpp   bsp  mid_b  vcm  wvc  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u   $ twice the nMOS, mobility
xmvnn   bsn  mid    vcm  vss  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u   $ as xmvnp
xmvpn   bsn  mid_b  vcm  wvc  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u   $ as xmvpp

* vcm well ties, as at the input
xmwvcn  wvc  mid   vcm vss  sg13_lv_nmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as xmwipn
xmwvcp  wvc  mid_b vcm vdd  sg13_lv_pmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as xmwipp
xmwvcv  wvc  mid   vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ as xmwipv

* ----------------------------------------------------------------------------
* DAC decode
* ----------------------------------------------------------------------------
* up   = p2 . hq . /hqb . (lq + /lqb)      (D = +1)
* down = p2 . /lq . lqb . (/hq + hqb)      (D = -1)
* mid  = p2 . /hq . hqb . lq . /lqb        (D = 0)
* A comparator in reset holds q = qb = 0, so every selector waits for its own
* comparator to decide. Disagreeing comparators (hq = 1 with lq = 0) select
* nothing, and a comparator caught with q = qb = 1 in regeneration selects
* nothing on its own side.

* input inverters, minimum load on the comparator outputs
xmihn   hq_inv  hq  vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmihp   hq_inv  hq  vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmihbn  hqb_inv hqb vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmihbp  hqb_inv hqb vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmiln   lq_inv  lq  vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmilp   lq_inv  lq  vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmilbn  lqb_inv lqb vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmilbp  lqb_inv lqb vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* up: and-or-invert, 1.5 um stack, 2 um series pMOS pair
xmun1   up_nand p2      up_s1 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmun2   up_s1   hq      up_s2 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmun3   up_s2   hqb_inv up_s3 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmun4   up_s3   lq      vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmun5   up_s3   lqb_inv vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmup1   up_nand p2      vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmup2   up_nand hq      vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmup3   up_nand hqb_inv vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmup4   up_s4   lq      vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmup5   up_nand lqb_inv up_s4 vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* down: and-or-invert, mirror of up
xmdn1   down_nand p2      down_s1 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmdn2   down_s1   lq_inv  down_s2 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmdn3   down_s2   lqb     down_s3 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmdn4   down_s3   hq_inv  vss     vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmdn5   down_s3   hqb     vss     vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmdp1   down_nand p2      vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdp2   down_nand lq_inv  vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdp3   down_nand lqb     vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdp4   down_s4   hq_inv  vdd     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdp5   down_nand hqb     down_s4 vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* mid: five-input NAND, 1.5 um stack
xmmn1   mid_nand p2      mid_s1 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmmn2   mid_s1   hq_inv  mid_s2 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmmn3   mid_s2   hqb     mid_s3 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmmn4   mid_s3   lq      mid_s4 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmmn5   mid_s4   lqb_inv vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmmp1   mid_nand p2      vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmmp2   mid_nand hq_inv  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmmp3   mid_nand hqb     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmmp4   mid_nand lq      vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmmp5   mid_nand lqb_inv vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* interlock
* A selector's driver is held off until the other two selectors' pMOS gates
* are back high, so a comparator that flips during p2 opens one reference
* before it closes the next.
xmukn1  up_block   mid_b    up_kx   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmukn2  up_kx      down_b   vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmukp1  up_block   mid_b    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmukp2  up_block   down_b   vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmmkn1  mid_block  up_b     mid_kx  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmmkn2  mid_kx     down_b   vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmmkp1  mid_block  up_b     vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmmkp2  mid_block  down_b   vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdkn1  down_block up_b     down_kx vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdkn2  down_kx    mid_b    vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdkp1  down_block up_b     vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdkp2  down_block mid_b    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* selector drivers
* A NOR of the decode and the interlock drives the nMOS gates, and an
* inverter after it the pMOS gates (about 60 fF on mid_b), so the pMOS side
* follows the nMOS side by one stage. The NOR's series pMOS are 4 um each,
* so it rises as fast as a 2 um inverter.
xmubn1  up     up_nand   vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmubn2  up     up_block  vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmubp1  up_px  up_block  vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmubp2  up     up_nand   up_px vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmuan   up_b   up        vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmuap   up_b   up        vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmmbn1  mid    mid_nand  vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmmbn2  mid    mid_block vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmmbp1  mid_px mid_block vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmmbp2  mid    mid_nand  mid_px vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmman   mid_b  mid       vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmmap   mid_b  mid       vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmdbn1  down    down_nand  vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdbn2  down    down_block vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdbp1  down_px down_block vdd     vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmdbp2  down    down_nand  down_px vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmdan   down_b  down       vss     vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdap   down_b  down       vdd     vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends switches1
