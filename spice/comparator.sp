* ============================================================================
* comparator.sp  -  StrongARM comparator with buffered outputs
* ============================================================================

.subckt comparator inp inn thp thn latch q qb vdd vss

* clocked tail
xtail tail latch vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* input pairs, signal against threshold
xinp  da inp tail vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xthn  da thn tail vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xinn  db inn tail vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xthp  db thp tail vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* regenerative pair
xlna  outa outb da   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xlnb  outb outa db   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xlpa  outa outb vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xlpb  outb outa vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* reset to vdd while latch is low
xrsa  outa latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrsb  outb latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrda  da   latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdb  db   latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* equal inverter loads on both sides
xian  sa   outa vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xiap  sa   outa vdd  vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xibn  sb   outb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xibp  sb   outb vdd  vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* output buffers, two inverters on each side
* No hold latch: q and qb both sit low while latch is low, so the DAC decode
* can tell an undecided comparator from a decided one.
xan   sai  sa   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xap   sai  sa   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn   sbi  sb   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp   sbi  sb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqn   q    sai  vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqp   q    sai  vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqbn  qb   sbi  vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqbp  qb   sbi  vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* estimated wire loads
cwtl   tail vss 1f
cwda   da   vss 1f
cwdb   db   vss 1f
cwoa   outa vss 1.5f
cwob   outb vss 1.5f
cwsa   sa   vss 1f
cwsb   sb   vss 1f
cwsai  sai  vss 1f
cwsbi  sbi  vss 1f
cwq    q    vss 3f
cwqb   qb   vss 3f

.ends comparator
