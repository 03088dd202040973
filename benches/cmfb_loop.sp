cmfb_loop common-mode loop gain and phase margin
* ==============================================================================
* cmfb_loop.sp    common-mode feedback loop stability
* ==============================================================================

.param lift_load=0.1p
.include benches/include/cmfb_bias.spice

* ------------------------------------------------------------------------------
* Compressor on the trimmed line
* ------------------------------------------------------------------------------

xcomp vdda 0 inp inn lup lun cm_sense ctrl pbias_trim nbias_trim pbias_fixed nbias_fixed log_compressor

.include benches/include/cmfb_probe.spice
.end
