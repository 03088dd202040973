measure_missing: a harmonic of a signal that was never simulated
* ==============================================================================
* measure_missing.cir    missing input must give no figure
* ==============================================================================

r_signal x 0 1
i_signal 0 x 0
.include benches/include/measure.spice

.control
set num_threads=1
tran 5u 15m 2m 10u
linearize v(x)
let window = (time ge 5m)*(time lt 15m)
let thd = thd_db(v(nowhere), time, window, 200)
echo "thd_db = $&thd"
.endc
.end
