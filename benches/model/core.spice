* ==============================================================================
* core.spice    differential cutoff of the whole core on transistors
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=4
.include benches/include/core_fixture.spice
.include benches/include/biquad_core.spice

iin_p 0 inp dc 20n ac 0.5
iin_n 0 inn dc 20n ac 0.5 180

.control
set num_threads=1

* output current of each side at rest
op
let quiescent_p_na = i(vsense_p)*1e9
let quiescent_n_na = i(vsense_n)*1e9
echo "transistor_quiescent_p_na = $&quiescent_p_na"
echo "transistor_quiescent_n_na = $&quiescent_n_na"

ac dec 40 10 100k

let gain = db(i(vsense_p) - i(vsense_n))
let gain_dc_db = -1000
let transistor_cutoff_hz = -1
meas ac gain_dc_db find gain at=20
let corner = gain_dc_db - 3.0103
meas ac transistor_cutoff_hz when gain=$&corner fall=1

echo "transistor_gain_db = $&gain_dc_db"
echo "transistor_cutoff_hz = $&transistor_cutoff_hz"
.endc
