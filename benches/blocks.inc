* ============================================================================
* blocks.inc  -  schematics of every leaf block and the stage parents
* ============================================================================
* The lane configuration supplies each leaf itself and drops these copies.
* A configuration of one drawn block keeps the others from here.

.include spice/ota1.sp
.include spice/ota2.sp
.include spice/cmfb1.sp
.include spice/cmfb2.sp
.include spice/switches1.sp
.include spice/switches2.sp
.include spice/caps1.sp
.include spice/caps2.sp
.include spice/comparator.sp
.include spice/clockgen.sp
.include spice/bias.sp
.include spice/stage1.sp
.include spice/stage.sp
