cmrr: common-mode rejection of the ladder core at 50 Hz
* ==============================================================================
* cmrr.sp    common-to-common and common-to-differential rejection, ladder
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=4
.include benches/include/core_fixture.spice
.include benches/include/ladder_core.spice
.include benches/include/cmrr_runs.spice
.end
