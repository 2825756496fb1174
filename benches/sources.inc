* ============================================================================
* sources.inc  -  references and bias current from the bench
* ============================================================================

vrefp refps 0     0.8
rrefp refps refp  50
vrefn refns 0     0.4
rrefn refns refn  50
iib   0     ibs   20u
rib   ibs   ibias 50
