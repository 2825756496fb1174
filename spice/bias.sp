* ============================================================================
* bias.sp  -  bias mirror tree, reference ladder and vcmi
* ============================================================================

.subckt bias ibias refp refn vcm vcmi tap50 tap55 tap65 tap70
+ ib1 ib2 ib3 ib4 vdd vss

* ----------------------------------------------------------------------------
* mirror tree
* ----------------------------------------------------------------------------
* 20 uA into two 4u/4u units, 0.45 V at typical. The 4 um gate keeps the
* copies within 8 % although ib sits up to 0.43 V above the diode.
xin1  ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xin2  ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* one unit for each stage, 10 uA
xo1   ib1   ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xo2   ib2   ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xo3   ib3   ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xo4   ib4   ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* 1 pF on the mirror gates filters what the stages couple back
xcib  ibias vss cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* vcmi
* ----------------------------------------------------------------------------
* 10 uA turned up through a pMOS mirror, 4u/2u units for 0.2 V overdrive
xov   vcmi_g ibias  vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpd   vcmi_g vcmi_g vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpm   vcmi   vcmi_g vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* 30 kohm at 10 uA gives 0.30 V
xrcmi vcmi  vss   vss rppd w=1u l=116u

* 2 pF holds vcmi while eight summing nodes reset on it
xccmi vcmi  vss   cap_cmim w=36.5u l=36.5u

* ----------------------------------------------------------------------------
* reference ladder
* ----------------------------------------------------------------------------
* Eight 5 kohm segments: 40 kohm in all, so 10 uA moves refp and refn by
* 0.5 mV across the bench's 50 ohm. 2 um wide for matching.
xr1   refp  tap75 vss rppd w=2u l=38u
xr2   tap75 tap70 vss rppd w=2u l=38u
xr3   tap70 tap65 vss rppd w=2u l=38u
xr4   tap65 vcm   vss rppd w=2u l=38u
xr5   vcm   tap55 vss rppd w=2u l=38u
xr6   tap55 tap50 vss rppd w=2u l=38u
xr7   tap50 tap45 vss rppd w=2u l=38u
xr8   tap45 refn  vss rppd w=2u l=38u

* Reference pins, 1 pF each. The DAC kick then settles through the bench's
* 50 ohm in 50 ps, and the pins are no longer nodes of a few fF only.
xcrefp refp vss   cap_cmim w=25.8u l=25.8u
xcrefn refn vss   cap_cmim w=25.8u l=25.8u

* tap decoupling, 1 pF each, 4 pF on vcm for the D = 0 reference and the CMFB
xc70  tap70 vss   cap_cmim w=25.8u l=25.8u
xc65  tap65 vss   cap_cmim w=25.8u l=25.8u
xcvcm vcm   vss   cap_cmim w=51.6u l=51.6u
xc55  tap55 vss   cap_cmim w=25.8u l=25.8u
xc50  tap50 vss   cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------------
cwibias  ibias  vss 5f
cwib1    ib1    vss 3f
cwib2    ib2    vss 3f
cwib3    ib3    vss 3f
cwib4    ib4    vss 3f
cwvcmig  vcmi_g vss 1f
cwvcmi   vcmi   vss 3f
cwrefp   refp   vss 3f
cwrefn   refn   vss 3f
cwtap75  tap75  vss 1f
cwtap70  tap70  vss 2f
cwtap65  tap65  vss 2f
cwvcm    vcm    vss 2f
cwtap55  tap55  vss 2f
cwtap50  tap50  vss 2f
cwtap45  tap45  vss 1f

.ends bias
