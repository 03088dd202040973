response: AC response of the ladder core at mid-scale trim, and its held common mode
* ==============================================================================
* response.sp    differential response and open common-mode network, ladder
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=4
.param ac_p=0.5 ac_n=-0.5 r_hold=1e15
.include benches/include/core_fixture.spice
.include benches/include/ladder_core.spice

iin_p 0 inp dc 20n ac {ac_p}
iin_n 0 inn dc 20n ac {ac_n}

* A 1 F capacitor on cm_ctrl holds the common-mode loop in the second run,
* so that the common-mode network of the core is seen as it is before the
* loop acts. In the differential run it hangs on 1e15 Ohm and is not seen.
rhold xdut.cm_ctrl cm_hold {r_hold}
chold cm_hold 0 1

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Differential response
* ------------------------------------------------------------------------------

ac dec 100 10 100k

* Each figure starts at a value that fails its row, so a measure that does
* not run cannot pass.
let gain_dc_db = 1e3
let cutoff_hz = -1
let gain_max_db = 1e3
let gain_half = -1e3
let gain_fc = -1e3
let gain_2fc = -1e3
let gain_6fc = -1e3
let gain = db(i(vsense_p) - i(vsense_n))
meas ac gain_dc_db find gain at=20
let level_3db = gain_dc_db - 3.0103
meas ac cutoff_hz when gain=$&level_3db fall=1
meas ac gain_max_db max gain

let f_half = cutoff_hz/2
let f_2fc = 2*cutoff_hz
let f_6fc = 6*cutoff_hz
meas ac gain_half find gain at=$&f_half
meas ac gain_fc find gain at=$&cutoff_hz
meas ac gain_2fc find gain at=$&f_2fc
meas ac gain_6fc find gain at=$&f_6fc

* Ideal fourth-order Butterworth: -10 log10(1 + (f/fc)^8)
let peaking_db = gain_max_db - gain_dc_db
let gain_half_fc_db = gain_half - gain_dc_db
let gain_fc_db = gain_fc - gain_dc_db
let gain_2fc_db = gain_2fc - gain_dc_db
let gain_6fc_db = gain_6fc - gain_dc_db
let gain_2fc_error_db = gain_2fc_db + 10*log10(257)

echo "gain_dc_db = $&gain_dc_db"
echo "cutoff_hz = $&cutoff_hz"
echo "peaking_db = $&peaking_db"
echo "gain_half_fc_db = $&gain_half_fc_db"
echo "gain_fc_db = $&gain_fc_db"
echo "gain_2fc_db = $&gain_2fc_db"
echo "gain_6fc_db = $&gain_6fc_db"
echo "gain_2fc_error_db = $&gain_2fc_error_db"

* ------------------------------------------------------------------------------
* Common-mode network with the loop held
* ------------------------------------------------------------------------------

alterparam ac_p=1
alterparam ac_n=1
alterparam r_hold=1
reset
ac dec 40 1 100k
let cm_open_gain = -1
let cm_open_3db_hz = -1
let cm_gain = mag((i(vsense_p) + i(vsense_n))/2)
meas ac cm_open_gain find cm_gain at=1
let level_cm = cm_open_gain/sqrt(2)
meas ac cm_open_3db_hz when cm_gain=$&level_cm fall=1

echo "cm_open_gain = $&cm_open_gain"
echo "cm_open_3db_hz = $&cm_open_3db_hz"
.endc
.end
