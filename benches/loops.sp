herpipe loop-gain testbench: MDAC and common-mode loop margins, held in p2 and in p1
* ============================================================================
* loops.sp  -  phase margins of every stage's two loops
* ============================================================================

.param full_check = 0
.include benches/loops_body.inc
