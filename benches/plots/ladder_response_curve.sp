ladder_response_curve: differential response of the ladder core for the datasheet
* ==============================================================================
* ladder_response_curve.sp    ladder response written for the datasheet
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=4
.include benches/include/core_fixture.spice
.include benches/include/ladder_core.spice
.include benches/include/response_curve_run.spice
.end
