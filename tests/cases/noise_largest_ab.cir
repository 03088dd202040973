noise_largest_ab: ranking of noise contributions by device, known answer
* ==============================================================================
* noise_largest_ab.cir    two resistor legs, the larger contribution first
* ==============================================================================

* Thermal noise at out from 1 Hz to 1 kHz at 27 C, with 4kT = 1.6574e-20 J:
* the 1k leg gives sqrt(4kT*1k*999)*4/5 = 102.94 nV and the 4k leg gives
* sqrt(4kT*4k*999)/5 = 51.47 nV. With noise_load = 1 they print in pA.
.subckt leg_1k a b
rbody a b 1k
.ends
.subckt leg_4k a b
rbody a b 4k
.ends
vin in 0 dc 0 ac 1
x_high in out leg_1k
x_low out 0 leg_4k

.control
set num_threads=1
noise v(out) vin lin 100 1 1k 1
set noise_load = 1
set noise_devices = build/tests/noise_devices_ab.txt
.endc

.include benches/include/noise_largest.spice
.end
