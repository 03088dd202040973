cmrr_curve: common-mode rejection of the core against frequency
* ==============================================================================
* cmrr_curve.sp    common-to-common rejection written for the datasheet
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=4
.param ac_p=0.5 ac_n=-0.5
.include benches/include/core_fixture.spice
.include benches/include/biquad_core.spice

iin_p 0 inp dc 20n ac {ac_p}
iin_n 0 inn dc 20n ac {ac_n}

.control
set num_threads=1

* differential drive
ac dec 10 1 10k
let gain_dm = mag(i(vsense_p) - i(vsense_n))

* common drive at the same operating point
alterparam ac_p=1
alterparam ac_n=1
reset
ac dec 10 1 10k
let gain_cc = mag((i(vsense_p) + i(vsense_n))/2)
let cmrr_db = db(ac1.gain_dm/gain_cc)

set wr_vecnames
set wr_singlescale
wrdata cmrr_curve.txt cmrr_db

meas ac cmrr_50hz_db find cmrr_db at=50
echo "cmrr_50hz_db = $&cmrr_50hz_db"
.endc
.end
