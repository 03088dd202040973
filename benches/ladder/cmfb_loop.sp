cmfb_loop: common-mode loop gain and phase margin of the ladder
* ==============================================================================
* cmfb_loop.sp    common-mode feedback loop stability, ladder line
* ==============================================================================

* Integrator 1 puts two E+ gates on each compressor lift, against one in the
* biquad.
.param lift_load=0.2p
.include benches/include/cmfb_bias.spice

* ------------------------------------------------------------------------------
* Ladder line and compressor on it
* ------------------------------------------------------------------------------

xladder vdda 0 en fast pbias_trim pbias_ladder nbias_ladder ladder_bias
xcomp   vdda 0 inp inn lup lun cm_sense ctrl pbias_ladder nbias_ladder pbias_fixed nbias_fixed
+       log_compressor

.include benches/include/cmfb_probe.spice
.end
