* ==============================================================================
* response_curve_run.spice    differential response written for a plot
* ==============================================================================

iin_p 0 inp dc 20n ac 0.5
iin_n 0 inn dc 20n ac 0.5 180

.control
set num_threads=1
ac dec 40 10 100k

let gain_db = db(i(vsense_p) - i(vsense_n))
set wr_vecnames
set wr_singlescale
wrdata response_curve.txt gain_db

meas ac gain_dc_db find gain_db at=20
let corner = gain_dc_db - 3.0103
meas ac cutoff_hz when gain_db=$&corner fall=1
echo "gain_dc_db = $&gain_dc_db"
echo "cutoff_hz = $&cutoff_hz"
.endc
