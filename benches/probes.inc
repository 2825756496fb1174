* ============================================================================
* probes.inc  -  stages with loop-gain probes at the amplifier outputs
* ============================================================================
* Copies of stage1.sp and stage.sp with zero-valued probe sources between
* the amplifier outputs (oa) and the rest of the stage. Keep their wiring in
* step with the stage netlists.

.subckt stage1_probe vinp vinn outp outn bhi blo p1 p1b p1e p1eb p2 p2b latch
+ refp refn vcm vcmi thp thn ib vdd vss
xota  tn tp oap oan cmc vbc ib vdd vss                           ota1
vop   outp oap  dc 0 ac 0
von   outn oan  dc 0 ac 0
iop   0    outp dc 0 ac 0
ion   0    outn dc 0 ac 0
xcmfb outp outn cmc vcm vbc p1 p1b p2 p2b vdd vss                cmfb1
xsw   vinp vinn bsp bsn bfp bfn tp tn outp outn refp refn vcm vcmi
+     bhi hqb blo lqb p1 p1b p1e p1eb p2 p2b vdd vss             switches1
xcap  bsp bsn bfp bfn tp tn vss                                  caps1
xchi  vinp vinn thp thn latch bhi hqb vdd vss                    comparator
xclo  vinp vinn thn thp latch blo lqb vdd vss                    comparator
.ends stage1_probe

.subckt stage_probe vinp vinn outp outn bhi blo p1 p1b p1e p1eb p2 p2b latch
+ refp refn vcm vcmi thp thn ib vdd vss
xota  tn tp oap oan cmc vbc ib vdd vss                           ota2
vop   outp oap  dc 0 ac 0
von   outn oan  dc 0 ac 0
iop   0    outp dc 0 ac 0
ion   0    outn dc 0 ac 0
xcmfb outp outn cmc vcm vbc p1 p1b p2 p2b vdd vss                cmfb2
xsw   vinp vinn bsp bsn bfp bfn tp tn outp outn refp refn vcm vcmi
+     bhi hqb blo lqb p1 p1b p1e p1eb p2 p2b vdd vss             switches2
xcap  bsp bsn bfp bfn tp tn vss                                  caps2
xchi  vinp vinn thp thn latch bhi hqb vdd vss                    comparator
xclo  vinp vinn thn thp latch blo lqb vdd vss                    comparator
.ends stage_probe
