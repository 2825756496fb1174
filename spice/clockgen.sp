* ============================================================================
* clockgen.sp  -  two-phase non-overlapping clock with early phases
* ============================================================================

.subckt clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb latch1 latch2 vdd vss

* clock input, minimum gate on the bench's 50 ohm
xcin      clk_bar    clk        vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcip      clk_bar    clk        vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcbn      clk_buf    clk_bar    vss       vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcbp      clk_buf    clk_bar    vdd       vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* phase 1
* ----------------------------------------------------------------------------

* enable, held off until p2 has been low for the gap
xgate1na  en1_b      clk_buf    gate1_s   vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate1nb  gate1_s    p2_off     vss       vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate1pa  en1_b      clk_buf    vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate1pb  en1_b      p2_off     vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* early phase, 5/10 um for 0.19 pF in 0.24 ns at slow_cold
xea1n     p1e_a      en1_b      vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xea1p     p1e_a      en1_b      vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xeb1n     p1e_b      p1e_a      vss       vss  sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
xeb1p     p1e_b      p1e_a      vdd       vdd  sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
xed1n     p1e        p1e_b      vss       vss  sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
xed1p     p1e        p1e_b      vdd       vdd  sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u

* complement one stage shorter, so its first stage is weaker to keep it aligned
xfa1n     p1eb_a     en1_b      vss       vss  sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xfa1p     p1eb_a     en1_b      vdd       vdd  sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
xfd1n     p1eb       p1eb_a     vss       vss  sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
xfd1p     p1eb       p1eb_a     vdd       vdd  sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u

* comparator clock, 4/8 um for 7 comparators and 40 fF in 0.22 ns at slow_cold
* It follows p1e falling through three inverters, so each stage's comparators
* fire only after its top plates have opened and their kickback is not
* sampled (0.1 ns or more at fast_cold).
xla1n     latch1_a   p1e        vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xla1p     latch1_a   p1e        vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlb1n     latch1_b   latch1_a   vss       vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xlb1p     latch1_b   latch1_a   vdd       vdd  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xld1n     latch1     latch1_b   vss       vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xld1p     latch1     latch1_b   vdd       vdd  sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* late-phase delay, 0.30 ns at typical
xdl11n    en1_d1     en1_b      vss       vss  sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdl11p    en1_d1     en1_b      vdd       vdd  sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdl12n    en1_d2     en1_d1     vss       vss  sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdl12p    en1_d2     en1_d1     vdd       vdd  sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdl13n    en1_d3     en1_d2     vss       vss  sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdl13p    en1_d3     en1_d2     vdd       vdd  sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdl14n    en1_d4     en1_d3     vss       vss  sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdl14p    en1_d4     en1_d3     vdd       vdd  sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* late phase rises with the early phase and falls after the delay
xlate1na  late1      en1_b      late1_s   vss  sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xlate1nb  late1_s    en1_d4     vss       vss  sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xlate1pa  late1      en1_b      vdd       vdd  sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xlate1pb  late1      en1_d4     vdd       vdd  sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u

* phase drivers, 9/18 um for 0.34 pF in 0.24 ns at slow_cold
xpa1n     p1_a       late1      vss       vss  sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
xpa1p     p1_a       late1      vdd       vdd  sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
xpd1n     p1         p1_a       vss       vss  sg13_lv_nmos w=9u l=0.13u ng=4 ad=1.71p as=2.385p pd=10.52u ps=15.62u
xpd1p     p1         p1_a       vdd       vdd  sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
xqd1n     p1b        late1      vss       vss  sg13_lv_nmos w=9u l=0.13u ng=4 ad=1.71p as=2.385p pd=10.52u ps=15.62u
xqd1p     p1b        late1      vdd       vdd  sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u

* The 1.5 um gate and its 30 fF set the gap from p1e falling to p2 rising,
* 1.79 ns at fast_cold and 3.69 ns at slow_cold, above the comparator's
* decision and decode time. A 3.5 um gate alone drove only its 2 fF wire, and
* its gate-drain charge threw p1_off1 0.9 V past each rail at every edge.
xof11n    p1_off1    p1         vss       vss  sg13_lv_nmos w=0.5u l=1.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xof11c    p1_off1    vss       cap_cmim w=4.5u l=4.5u
xof11p    p1_off1    p1         vdd       vdd  sg13_lv_pmos w=1u l=1.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xof12n    p1_off2    p1_off1    vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xof12p    p1_off2    p1_off1    vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xof13n    p1_off     p1_off2    vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xof13p    p1_off     p1_off2    vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* phase 2
* ----------------------------------------------------------------------------

* enable, held off until p1 has been low for the gap
xgate2na  en2_b      clk_bar    gate2_s   vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate2nb  gate2_s    p1_off     vss       vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate2pa  en2_b      clk_bar    vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate2pb  en2_b      p1_off     vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* early phase, 5/10 um for 0.19 pF in 0.24 ns at slow_cold
xea2n     p2e_a      en2_b      vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xea2p     p2e_a      en2_b      vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xeb2n     p2e_b      p2e_a      vss       vss  sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
xeb2p     p2e_b      p2e_a      vdd       vdd  sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
xed2n     p2e        p2e_b      vss       vss  sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
xed2p     p2e        p2e_b      vdd       vdd  sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u

* complement one stage shorter, so its first stage is weaker to keep it aligned
xfa2n     p2eb_a     en2_b      vss       vss  sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xfa2p     p2eb_a     en2_b      vdd       vdd  sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
xfd2n     p2eb       p2eb_a     vss       vss  sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
xfd2p     p2eb       p2eb_a     vdd       vdd  sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u

* comparator clock, 4/8 um for 4 comparators and 40 fF in 0.22 ns at slow_cold
* It follows p2e falling through three inverters, so each stage's comparators
* fire only after its top plates have opened and their kickback is not
* sampled (0.1 ns or more at fast_cold).
xla2n     latch2_a   p2e        vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xla2p     latch2_a   p2e        vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlb2n     latch2_b   latch2_a   vss       vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xlb2p     latch2_b   latch2_a   vdd       vdd  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xld2n     latch2     latch2_b   vss       vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xld2p     latch2     latch2_b   vdd       vdd  sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* late-phase delay, 0.30 ns at typical
xdl21n    en2_d1     en2_b      vss       vss  sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdl21p    en2_d1     en2_b      vdd       vdd  sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdl22n    en2_d2     en2_d1     vss       vss  sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdl22p    en2_d2     en2_d1     vdd       vdd  sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdl23n    en2_d3     en2_d2     vss       vss  sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdl23p    en2_d3     en2_d2     vdd       vdd  sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdl24n    en2_d4     en2_d3     vss       vss  sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdl24p    en2_d4     en2_d3     vdd       vdd  sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* late phase rises with the early phase and falls after the delay
xlate2na  late2      en2_b      late2_s   vss  sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xlate2nb  late2_s    en2_d4     vss       vss  sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xlate2pa  late2      en2_b      vdd       vdd  sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xlate2pb  late2      en2_d4     vdd       vdd  sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u

* phase drivers, 9/18 um for 0.34 pF in 0.24 ns at slow_cold
xpa2n     p2_a       late2      vss       vss  sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
xpa2p     p2_a       late2      vdd       vdd  sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
xpd2n     p2         p2_a       vss       vss  sg13_lv_nmos w=9u l=0.13u ng=4 ad=1.71p as=2.385p pd=10.52u ps=15.62u
xpd2p     p2         p2_a       vdd       vdd  sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
xqd2n     p2b        late2      vss       vss  sg13_lv_nmos w=9u l=0.13u ng=4 ad=1.71p as=2.385p pd=10.52u ps=15.62u
xqd2p     p2b        late2      vdd       vdd  sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u

* The 1.5 um gate and its 30 fF set the gap from p2e falling to p1 rising,
* 1.79 ns at fast_cold and 3.69 ns at slow_cold, above the comparator's
* decision and decode time. A 3.5 um gate alone drove only its 2 fF wire, and
* its gate-drain charge threw p2_off1 0.9 V past each rail at every edge.
xof21n    p2_off1    p2         vss       vss  sg13_lv_nmos w=0.5u l=1.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xof21c    p2_off1    vss       cap_cmim w=4.5u l=4.5u
xof21p    p2_off1    p2         vdd       vdd  sg13_lv_pmos w=1u l=1.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xof22n    p2_off2    p2_off1    vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xof22p    p2_off2    p2_off1    vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xof23n    p2_off     p2_off2    vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xof23p    p2_off     p2_off2    vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------------
cw_clk         clk        vss  2f
cw_clk_bar     clk_bar    vss  2f
cw_clk_buf     clk_buf    vss  1f
cw_en1_b       en1_b      vss  2f
cw_late1       late1      vss  2f
cw_p1_a        p1_a       vss  1f
cw_p1e_b       p1e_b      vss  1f
cw_p1eb_a      p1eb_a     vss  1f
cw_latch1_a    latch1_a   vss  1f
cw_latch1_b    latch1_b   vss  1f
cw_p1_off1     p1_off1    vss  2f
cw_p1_off2     p1_off2    vss  2f
cw_p1_off      p1_off     vss  2f
cw_en2_b       en2_b      vss  2f
cw_late2       late2      vss  2f
cw_p2_a        p2_a       vss  1f
cw_p2e_b       p2e_b      vss  1f
cw_p2eb_a      p2eb_a     vss  1f
cw_latch2_a    latch2_a   vss  1f
cw_latch2_b    latch2_b   vss  1f
cw_p2_off1     p2_off1    vss  2f
cw_p2_off2     p2_off2    vss  2f
cw_p2_off      p2_off     vss  2f
cw_p1          p1         vss  3f
cw_p1b         p1b        vss  3f
cw_p1e         p1e        vss  2f
cw_p1eb        p1eb       vss  2f
cw_latch1      latch1     vss  2f
cw_p2          p2         vss  3f
cw_p2b         p2b        vss  3f
cw_p2e         p2e        vss  2f
cw_p2eb        p2eb       vss  2f
cw_latch2      latch2     vss  2f

.ends clockgen
