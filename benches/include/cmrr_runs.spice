* ==============================================================================
* cmrr_runs.spice    drives and runs of the 50 Hz rejection bench
* ==============================================================================

.param ac_p=0.5 ac_n=-0.5

iin_p 0 inp dc 20n ac {ac_p}
iin_n 0 inn dc 20n ac {ac_n}

.control
set num_threads=1

* differential drive
ac lin 1 50 50
let gain_dm = mag(i(vsense_p) - i(vsense_n))

* common drive, the same run point
alterparam ac_p=1
alterparam ac_n=1
reset
ac lin 1 50 50
let gain_cc = mag((i(vsense_p) + i(vsense_n))/2)
let gain_cd = mag(i(vsense_p) - i(vsense_n))

let cmrr_cc_db = db(ac1.gain_dm/gain_cc)
let cmrr_cd_db = db(ac1.gain_dm/gain_cd)
let cmrr_db = cmrr_cc_db
if cmrr_cd_db < cmrr_cc_db
  let cmrr_db = cmrr_cd_db
end

echo "gain_dm = $&ac1.gain_dm"
echo "cmrr_cc_db = $&cmrr_cc_db"
echo "cmrr_cd_db = $&cmrr_cd_db"
echo "cmrr_db = $&cmrr_db"
.endc
