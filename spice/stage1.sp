* ============================================================================
* stage1.sp  -  SHA-less 1.5-bit MDAC, first pipeline stage
* ============================================================================

.subckt stage1 vinp vinn outp outn bhi blo p1 p1b p1e p1eb p2 p2b latch
+ refp refn vcm vcmi thp thn ib vdd vss

* amplifier and common-mode loop
* tp feeds the inverting side of the output pair, so Cf closes a negative loop
xota  tn tp outp outn cmc vbc ib vdd vss                         ota1
xcmfb outp outn cmc vcm vbc p1 p1b p2 p2b vdd vss                cmfb1

* sampling network and DAC
xsw   vinp vinn bsp bsn bfp bfn tp tn outp outn refp refn vcm vcmi
+     bhi hqb blo lqb p1 p1b p1e p1eb p2 p2b vdd vss             switches1
xcap  bsp bsn bfp bfn tp tn vss                                  caps1

* sub-ADC at +Vref/4 and -Vref/4, sampling on latch's rising edge
xchi  vinp vinn thp thn latch bhi hqb vdd vss                    comparator
xclo  vinp vinn thn thp latch blo lqb vdd vss                    comparator

.ends stage1
