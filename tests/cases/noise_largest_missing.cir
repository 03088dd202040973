noise_largest_missing: a noise run without summary points ranks nothing
* ==============================================================================
* noise_largest_missing.cir    no per-device totals must give the error line
* ==============================================================================

.subckt leg_1k a b
rbody a b 1k
.ends
vin in 0 dc 0 ac 1
x_high in out leg_1k
r_low out 0 4k

.control
set num_threads=1
noise v(out) vin lin 100 1 1k
set noise_load = 1
set noise_devices = build/tests/noise_devices_missing.txt
.endc

.include benches/include/noise_largest.spice
.end
