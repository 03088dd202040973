response_curve: differential response of the core for the datasheet
* ==============================================================================
* response_curve.sp    differential response written for the datasheet
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=4
.include benches/include/core_fixture.spice
.include benches/include/biquad_core.spice
.include benches/include/response_curve_run.spice
.end
