* ==============================================================================
* ilinlog_biquad_core.spice    analog core of the log-domain biquad
* ==============================================================================

.subckt ilinlog_biquad_core vdda vss inp inn outp outn bias_en pre fast trim2 trim1 trim0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xreference vdda vss bias_en iref bias_reference
xmirror    vdda vss bias_en fast trim2 trim1 trim0 iref
+          pbias_dac nbias_trim pbias_fixed nbias_fixed bias_mirror

* ------------------------------------------------------------------------------
* Input compressor and common-mode loop
* ------------------------------------------------------------------------------

xcompressor vdda vss inp inn lup lun cm_sense cm_ctrl
+           pbias_trim nbias_trim pbias_fixed nbias_fixed log_compressor
xcmfb       vdda vss bias_en cm_sense cm_ctrl nbias_fixed pbias_fixed cmfb_ota

* ------------------------------------------------------------------------------
* Integrators
* ------------------------------------------------------------------------------

* Integrator 1 takes the lifted y states crossed (lfp and lf2p from y_n), which
* gives the minus sign of the differential feedback. Every integrator lift is
* two units, so a lifted state needs two E+ units for a weight of I0. Its
* damping and injection are off, and its half line is switched off.
xintegrator1 vdda vss lup lun ly_n ly_p a_p a_n la_p la_n vss vss pre vpre_a rail casc
+            pbias_trim nbias_trim ly_n ly_p vdda log_integrator

* Integrator 2 takes the a lifts on two E+ units a side (lip and lfp) and ties
* its second feedback unit off. Its damping sinks run on the trim line.
xintegrator2 vdda vss la_p la_n la_p la_n y_p y_n ly_p ly_n nbias_trim inject pre vpre_y rail casc
+            pbias_trim nbias_trim vss vss pbias_trim log_integrator

* The replica also holds the drain rail of the E+ devices and the cascode line,
* which keep every translinear drain near the V_DS of its diode.
xreplica vdda vss bias_en pre vpre_a vpre_y inject rail casc
+        pbias_trim nbias_trim pbias_fixed nbias_fixed precharge_replica

* ------------------------------------------------------------------------------
* Output expander
* ------------------------------------------------------------------------------

xexpander vss casc y_p y_n outp outn exp_expander

* ------------------------------------------------------------------------------
* Lag of the trimmed source line
* ------------------------------------------------------------------------------

* When fast falls, the E- mirror outputs lag their devices by two mirror
* stages and hold back more charge than every other term of a state. The
* sources take the DAC diode's line through an RC that lags it by 6 to 10 us,
* so the charge that the sources hold back matches it and the states take no
* net common-mode kick. Placed last, so the seeded mismatch draws of the other
* blocks stay as they were.
xdelay vdda vss pbias_dac pbias_trim trim_line_delay

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------

cw_lup     lup         vss 20f
cw_lun     lun         vss 20f
cw_la_p    la_p        vss 30f
cw_la_n    la_n        vss 30f
cw_ly_p    ly_p        vss 40f
cw_ly_n    ly_n        vss 40f
cw_cmsense cm_sense    vss 40f
cw_cmctrl  cm_ctrl     vss 20f
cw_pd      pbias_dac   vss 20f
cw_pt      pbias_trim  vss 100f
cw_nt      nbias_trim  vss 100f
cw_pf      pbias_fixed vss 100f
cw_nf      nbias_fixed vss 100f
cw_vprea   vpre_a      vss 30f
cw_vprey   vpre_y      vss 30f
cw_inject  inject      vss 30f
cw_rail    rail        vss 100f
cw_casc    casc        vss 50f

* ------------------------------------------------------------------------------
* State pocket junctions missing from the extraction
* ------------------------------------------------------------------------------

* Each state's isolated p-well meets its deep n-well on vdda over 1224 um2 and
* 167.5 um. Magic extracts 147 fF of that junction, and the kit offers no
* pw2dn device that LVS could match, so the rest (207 fF at 1.4 V reverse)
* stands here as a linear estimate.
cpw_a_p a_p vdda 207f
cpw_a_n a_n vdda 207f
cpw_y_p y_p vdda 207f
cpw_y_n y_n vdda 207f

.ends ilinlog_biquad_core
