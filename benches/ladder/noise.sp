noise: dynamic range of the ladder core, a .noise estimate
* ==============================================================================
* noise.sp    output noise (.noise estimate) and THD against modulation, ladder
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=4 m_tone=0.5
.include benches/include/core_fixture.spice
.include benches/include/ladder_core.spice
.include benches/include/noise_runs.spice
.end
