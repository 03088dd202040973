noise: dynamic range of the core, a .noise estimate
* ==============================================================================
* noise.sp    output noise (.noise estimate) and THD against modulation
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=4 m_tone=0.5
.include benches/include/core_fixture.spice
.include benches/include/biquad_core.spice
.include benches/include/noise_runs.spice
.end
