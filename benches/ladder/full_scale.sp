full_scale: ladder core THD at m = 1 and 0.8 of the cutoff
* ==============================================================================
* full_scale.sp    core THD at full scale near the inner states' peaks
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=4 m_tone=1 f_tone=800
.include benches/include/core_fixture.spice
.include benches/include/ladder_core.spice
.include benches/include/measure.spice

iin_p 0 inp dc 20n ac 0.5  sin(20n {20n*m_tone} {f_tone} 0)
iin_n 0 inn dc 20n ac -0.5 sin(20n {-20n*m_tone} {f_tone} 0)

.control
set num_threads=1

* cutoff at this corner
ac dec 100 10 10k
let gain = db(i(vsense_p) - i(vsense_n))
let gain_dc = 1e3
let cutoff = -1
meas ac gain_dc find gain at=20
let level_3db = gain_dc - 3.0103
meas ac cutoff when gain=$&level_3db fall=1

if cutoff < 0
  echo "error: no cutoff found"
else
  * The tone starts with the run, and four of its periods are judged after
  * 5 ms, which is more than eight of the slowest time constants.
  let f_tone = 0.8*cutoff
  let t_to = 5m + 4/f_tone
  set f_tone = "$&f_tone"
  set t_to = "$&t_to"
  alterparam f_tone = $f_tone
  reset
  tran 2u $t_to 4m 5u
  linearize i(vsense_p) i(vsense_n)
  let window = (time ge 5m)*(time lt $t_to)
  let thd_fc08_db = thd_db(i(vsense_p) - i(vsense_n), time, window, $f_tone)
  echo "f_tone_hz = $f_tone"
  echo "thd_fc08_db = $&thd_fc08_db"
end
.endc
.end
