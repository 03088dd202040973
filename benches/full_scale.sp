full_scale: core THD at 200 Hz and m = 1, for the mismatch samples
* ==============================================================================
* full_scale.sp    core THD at full scale
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=4 m_tone=1
.include benches/include/core_fixture.spice
.include benches/include/biquad_core.spice
.include benches/include/measure.spice

iin_p 0 inp dc 20n sin(20n {20n*m_tone} 200 0)
iin_n 0 inn dc 20n sin(20n {-20n*m_tone} 200 0)

.control
set num_threads=1
tran 5u 10m 4m 10u
linearize i(vsense_p) i(vsense_n)
let window = (time ge 5m)*(time lt 10m)
let thd_m100 = thd_db(i(vsense_p) - i(vsense_n), time, window, 200)
echo "thd_m100 = $&thd_m100"
.endc
.end
