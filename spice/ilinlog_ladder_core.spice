* ==============================================================================
* ilinlog_ladder_core.spice    analog core of the fourth-order ladder
* ==============================================================================

.subckt ilinlog_ladder_core vdda vss inp inn outp outn bias_en pre fast trim2 trim1 trim0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xreference vdda vss bias_en iref bias_reference
xmirror    vdda vss bias_en fast trim2 trim1 trim0 iref
+          pbias_trim nbias_trim pbias_fixed nbias_fixed bias_mirror

* Every block below takes the ladder line in place of the trimmed line, so
* each weight, lift and injection keeps its ratio at 2/3 of the current.
xladder_bias vdda vss bias_en fast pbias_trim pbias_ladder nbias_ladder ladder_bias

* ------------------------------------------------------------------------------
* Input compressor and common-mode loop
* ------------------------------------------------------------------------------

xcompressor vdda vss inp inn lup lun cm_sense cm_ctrl
+           pbias_ladder nbias_ladder pbias_fixed nbias_fixed log_compressor
xcmfb       vdda vss bias_en cm_sense cm_ctrl nbias_fixed pbias_fixed cmfb_ota

* ------------------------------------------------------------------------------
* Integrators
* ------------------------------------------------------------------------------

* Each feedback from the next state is taken from its opposite side (lf2 and
* lf3 crossed), which gives the minus sign of the leapfrog. Two E+ units on a
* four-unit lift weigh 1, and two on the compressor lift weigh 2.
xintegrator1 vdda vss lup lun lup lun x1_p x1_n l1_p l1_n nbias_ladder vss pre vpre_a rail casc
+            pbias_ladder nbias_ladder l2_n l2_p vdda l2_n l2_p ladder_integrator1

xintegrator2 vdda vss l1_p l1_n l1_p l1_n x2_p x2_n l2_p l2_n vss inject pre vpre_a rail casc
+            pbias_ladder nbias_ladder l3_n l3_p vdda l3_n l3_p ladder_integrator2

xintegrator3 vdda vss l2_p l2_n l2_p l2_n x3_p x3_n l3_p l3_n vss inject pre vpre_y rail casc
+            pbias_ladder nbias_ladder l4_n l4_p vdda l4_n l4_p ladder_integrator3

xintegrator4 vdda vss l3_p l3_n l3_p l3_n x4_p x4_n l4_p l4_n nbias_ladder inject pre vpre_y rail casc
+            pbias_ladder nbias_ladder vss vss vdda vss vss ladder_integrator4

xreplica vdda vss bias_en pre vpre_a vpre_y inject rail casc
+        pbias_ladder nbias_ladder pbias_fixed nbias_fixed precharge_replica

* ------------------------------------------------------------------------------
* Output expander
* ------------------------------------------------------------------------------

xexpander vss casc x4_p x4_n outp outn exp_expander

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------

cw_lup     lup          vss 20f
cw_lun     lun          vss 20f
cw_l1_p    l1_p         vss 30f
cw_l1_n    l1_n         vss 30f
cw_l2_p    l2_p         vss 40f
cw_l2_n    l2_n         vss 40f
cw_l3_p    l3_p         vss 40f
cw_l3_n    l3_n         vss 40f
cw_l4_p    l4_p         vss 30f
cw_l4_n    l4_n         vss 30f
cw_cmsense cm_sense     vss 40f
cw_cmctrl  cm_ctrl      vss 20f
cw_pt      pbias_trim   vss 50f
cw_pf      pbias_fixed  vss 100f
cw_nf      nbias_fixed  vss 100f
cw_pl      pbias_ladder vss 200f
cw_nl      nbias_ladder vss 200f
cw_vprea   vpre_a       vss 40f
cw_vprey   vpre_y       vss 40f
cw_inject  inject       vss 50f
cw_rail    rail         vss 200f
cw_casc    casc         vss 100f

* ------------------------------------------------------------------------------
* State pocket junctions missing from the extraction
* ------------------------------------------------------------------------------

* The biquad's estimate for a pocket of 1224 um2 and 167.5 um, 207 fF at
* 1.4 V reverse, stands on every state until the variants are drawn.
cpw_x1_p x1_p vdda 207f
cpw_x1_n x1_n vdda 207f
cpw_x2_p x2_p vdda 207f
cpw_x2_n x2_n vdda 207f
cpw_x3_p x3_p vdda 207f
cpw_x3_n x3_n vdda 207f
cpw_x4_p x4_p vdda 207f
cpw_x4_n x4_n vdda 207f

.ends ilinlog_ladder_core
