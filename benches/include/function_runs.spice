* ==============================================================================
* function_runs.spice    tones and figures of the passband and stopband bench
* ==============================================================================

* The deck sets m_tone, t_tone, t_hold and the judged window from t_window to
* t_stop, which must hold a whole number of periods of both tones.

.csparam t_window=t_window
.csparam t_stop=t_stop
.csparam m_tone=m_tone
.csparam t_tone=t_tone
.csparam t_hold=t_hold
.include benches/include/measure.spice
.model wake_sequencer_cosim d_cosim simulation="ivlng" delay=3u
+ sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]

iin_p  0 inp dc 20n sin(20n {20n*m_tone} 200 {t_tone})
iin_n  0 inn dc 20n sin(20n {-20n*m_tone} 200 {t_tone})
iin_hp 0 inp dc 0 sin(0 {20n*m_tone} 6k {t_tone})
iin_hn 0 inn dc 0 sin(0 {-20n*m_tone} 6k {t_tone})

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
  let window = (time ge t_window)*(time lt t_stop)
  let out_d  = i(vsense_p) - i(vsense_n)
  let tone   = 40n*m_tone
  let gain_db     = 20*log10(harmonic(out_d, time, window, 200)/tone)
  let gain_6k_db  = 20*log10(harmonic(out_d, time, window, 6k)/tone)
  let rejection_db = gain_db - gain_6k_db

  echo "gain_db = $&gain_db"
  echo "gain_6k_db = $&gain_6k_db"
  echo "rejection_db = $&rejection_db"
end
.endc
