* ==============================================================================
* distortion_runs.spice    tone and figures of the distortion bench
* ==============================================================================

* The deck sets m_tone, t_tone, t_hold and the judged window from t_window to
* t_stop, which must hold a whole number of periods of the tone. The rest
* level is read in the 0.5 ms before the tone.

.csparam m_tone=m_tone
.csparam t_tone=t_tone
.csparam t_window=t_window
.csparam t_stop=t_stop
.csparam t_hold=t_hold
.include benches/include/measure.spice
.model wake_sequencer_cosim d_cosim simulation="ivlng" delay=3u
+ sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]

iin_p 0 inp dc 20n sin(20n {20n*m_tone} 200 {t_tone})
iin_n 0 inn dc 20n sin(20n {-20n*m_tone} 200 {t_tone})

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
  let rest   = (time ge t_tone-0.5m)*(time lt t_tone)
  let window = (time ge t_window)*(time lt t_stop)
  let out_d  = i(vsense_p) - i(vsense_n)
  let out_cm = (i(vsense_p) + i(vsense_n))/2
  let cm_rest = mean(out_cm*rest)/mean(rest)
  let thd_db = thd_db(out_d, time, window, 200)
  let cm_shift_pct = vecmax(abs(out_cm - cm_rest)*window)/cm_rest*100
  let gain_200_db = 20*log10(harmonic(out_d, time, window, 200)/(40n*m_tone))

  let cm_rest_na = cm_rest*1e9
  echo "cm_rest_na = $&cm_rest_na"
  echo "gain_200_db = $&gain_200_db"
  echo "thd_db = $&thd_db"
  echo "cm_shift_pct = $&cm_shift_pct"
end
.endc
