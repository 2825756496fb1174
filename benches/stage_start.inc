* ============================================================================
* stage_start.inc  -  start values of stages 1 and 2 in the held benches
* ============================================================================
* Nodesets, not initial conditions: the operating point starts from them
* and then solves freely. The common-mode nodes, the outputs and the replica
* outputs start near their levels; each OTA's bias legs and replica between
* their levels at typical and slow_cold (operating points of loops_stage1,
* hold a). Used by stage1_hold.inc and ota_body.inc.

.nodeset v(xs1.cmc)=0.36 v(xs2.cmc)=0.44 v(r1p)=0.6 v(r1n)=0.6 v(r2p)=0.6 v(r2n)=0.6
+        v(xs1.vbc)=0.36 v(xs2.vbc)=0.44
.nodeset v(xs1.xota.br)=0.35 v(xs1.xota.ar)=0.24 v(xs1.xota.tr)=0.9 v(xs1.xota.vpcr)=0.6 v(xs1.xota.vpc)=0.6
+        v(xs1.xota.ap)=0.26 v(xs1.xota.an)=0.26 v(xs1.xota.bp)=0.55 v(xs1.xota.bn)=0.55 v(xs1.xota.tail)=0.78
+        v(xs1.xota.vn3)=0.45 v(xs1.xota.vn9)=0.62 v(xs1.xota.vp4)=0.46
.nodeset v(xs2.xota.br)=0.44 v(xs2.xota.ar)=0.25 v(xs2.xota.tr)=0.85 v(xs2.xota.vpcr)=0.6 v(xs2.xota.vpc)=0.6
+        v(xs2.xota.ap)=0.25 v(xs2.xota.an)=0.25 v(xs2.xota.bp)=0.55 v(xs2.xota.bn)=0.55 v(xs2.xota.tail)=0.78
+        v(xs2.xota.vn3)=0.48 v(xs2.xota.vn9)=0.62 v(xs2.xota.vp4)=0.47
