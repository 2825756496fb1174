herpipe loop-gain check: the loops again with fixtures doubled and stages 1 and 2 amplifying
* ============================================================================
* loops_full.sp  -  one-time checks of the loop-gain fixtures (make loops-full)
* ============================================================================

.param full_check = 1
.include benches/loops_body.inc
