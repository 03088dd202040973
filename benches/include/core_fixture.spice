* ==============================================================================
* core_fixture.spice    supply, controls and loads of the core benches
* ==============================================================================

* Each bench that includes this file drives inp and inn with its own current
* sources and sets pre_level and fast_level (0 or vdd) and trim_code (0 to 7).
* The device under test follows as its own include (biquad_core.spice or
* ladder_core.spice), named xdut.

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vdda vdda 0 {vdd}

* ------------------------------------------------------------------------------
* Static controls, each through its driver's output resistance
* ------------------------------------------------------------------------------

ven_src   en_src   0 {vdd}
vpre_src  pre_src  0 {pre_level}
vfast_src fast_src 0 {fast_level}
vt2_src   t2_src   0 {vdd*floor(trim_code/4)}
vt1_src   t1_src   0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vt0_src   t0_src   0 {vdd*(trim_code-2*floor(trim_code/2))}
ren   en_src   bias_en 1k
rpre  pre_src  pre     1k
rfast fast_src fast    1k
rt2   t2_src   trim2   1k
rt1   t1_src   trim1   1k
rt0   t0_src   trim0   1k

.include benches/include/terminations.spice
