thd_sweep: THD of the core at one modulation index for the datasheet
* ==============================================================================
* thd_sweep.sp    THD at 200 Hz, one point of the datasheet's sweep
* ==============================================================================

* The modulation index is set from the command line (--at m_tone=...), one
* run a point, and the plot reads the figures from each run's log.
.param pre_level=0 fast_level=0 trim_code=4 m_tone=0.5
.csparam m_tone=m_tone
.include benches/include/core_fixture.spice
.include benches/include/biquad_core.spice
.include benches/include/measure.spice

iin_p 0 inp dc 20n sin(20n {20n*m_tone} 200 0)
iin_n 0 inn dc 20n sin(20n {-20n*m_tone} 200 0)

.control
set num_threads=1
tran 5u 10m 4m 10u

* one period of the tone, as in the noise bench
linearize i(vsense_p) i(vsense_n)
let window = (time ge 5m)*(time lt 10m)
let out_d = i(vsense_p) - i(vsense_n)
let thd = thd_db(out_d, time, window, 200)
let amplitude_na = harmonic(out_d, time, window, 200)*1e9

echo "m_tone = $&m_tone"
echo "thd_db = $&thd"
echo "amplitude_na = $&amplitude_na"
.endc
.end
