tones: 6 kHz rejection, 200 Hz gain, THD and output common-mode shift of the whole ladder IP
* ==============================================================================
* tones.sp    6 kHz and then 200 Hz through the whole ladder after wake-up
* ==============================================================================

* The clock stops in a low half after READY, 76.75 periods from the start.
* The output common mode is read at rest in the 0.5 ms before the first tone.
* The 6 kHz tone at m_high runs alone from t_high to t_tone, and its last
* millisecond is judged. The 200 Hz tone at m_tone then starts, and one of its
* periods is judged after t_settle. Both tones share one wake-up, where the
* running clock makes each millisecond cost twice as much. Each window holds
* a whole number of periods of its tone, so t_settle_high must be a whole
* number of 6 kHz periods.
.param t_release=300u t_skew=0 t_hold={76.75*period} t_again=1
.param t_high=3.0m m_high=0.25 t_settle_high=1.5m m_tone=0.5 t_settle=2m
.param t_tone={t_high+t_settle_high+1m} t_stop={t_tone+t_settle+5m}
.csparam t_hold=t_hold
.csparam t_high=t_high
.csparam m_high=m_high
.csparam t_tone=t_tone
.csparam m_tone=m_tone
.csparam t_settle_high=t_settle_high
.csparam t_settle=t_settle
.csparam t_stop=t_stop
.include benches/include/ip_fixture.spice
.include benches/include/ladder_ip.spice
.include benches/include/measure.spice
.model wake_sequencer_cosim d_cosim simulation="ivlng" delay=3u
+ sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]

* The second pair of 6 kHz sources starts at t_tone with the opposite sign and
* cancels the first exactly from then on.
iin_p     0 inp dc 20n sin(20n {20n*m_tone} 200 {t_tone})
iin_n     0 inn dc 20n sin(20n {-20n*m_tone} 200 {t_tone})
iin_hp    0 inp dc 0 sin(0 {20n*m_high} 6k {t_high})
iin_hn    0 inn dc 0 sin(0 {-20n*m_high} 6k {t_high})
iin_hp_end 0 inp dc 0 sin(0 {-20n*m_high} 6k {t_tone})
iin_hn_end 0 inn dc 0 sin(0 {20n*m_high} 6k {t_tone})

.control
set num_threads=1
tran 2u $&t_stop 1.5m 2u

let t_ready = 1
meas tran t_ready when v(ready)=0.9 rise=1
echo "t_ready = $&t_ready"

* A tone run without READY before the clock stops is not the IP at work, so
* it gives no figures and its rows fail.
if t_ready > t_hold
  echo "error: READY did not rise before the clock stopped"
else
  linearize i(vsense_p) i(vsense_n)
  let rest        = (time ge t_high-0.5m)*(time lt t_high)
  let window_high = (time ge t_high+t_settle_high)*(time lt t_tone)
  let window      = (time ge t_tone+t_settle)*(time lt t_stop)
  let out_d  = i(vsense_p) - i(vsense_n)
  let out_cm = (i(vsense_p) + i(vsense_n))/2

  let gain_db      = 20*log10(harmonic(out_d, time, window, 200)/(40n*m_tone))
  let gain_6k_db   = 20*log10(harmonic(out_d, time, window_high, 6k)/(40n*m_high))
  let rejection_db = gain_db - gain_6k_db
  let thd_db       = thd_db(out_d, time, window, 200)
  let cm_rest      = mean(out_cm*rest)/mean(rest)
  let cm_shift_pct = vecmax(abs(out_cm - cm_rest)*window)/cm_rest*100
  let cm_rest_na   = cm_rest*1e9

  echo "gain_db = $&gain_db"
  echo "gain_6k_db = $&gain_6k_db"
  echo "rejection_db = $&rejection_db"
  echo "thd_db = $&thd_db"
  echo "cm_rest_na = $&cm_rest_na"
  echo "cm_shift_pct = $&cm_shift_pct"
end
.endc
.end
