response: differential AC response of the core at mid-scale trim
* ==============================================================================
* response.sp    differential cutoff of the core
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=4
.include benches/include/core_fixture.spice
.include benches/include/biquad_core.spice

iin_p 0 inp dc 20n ac 0.5
iin_n 0 inn dc 20n ac 0.5 180

.control
set num_threads=1
ac dec 40 10 100k

let out_d  = i(vsense_p) - i(vsense_n)
let gain   = db(out_d)
meas ac gain_dc_db find gain at=20
let corner = gain_dc_db - 3.0103
meas ac cutoff_hz when gain=$&corner fall=1
meas ac gain_6k_db find gain at=6000

echo "gain_dc_db = $&gain_dc_db"
echo "cutoff_hz = $&cutoff_hz"
echo "gain_6k_db = $&gain_6k_db"
.endc
.end
