* ==============================================================================
* wakeup_runs.spice    static input, wake-ups and figures of the wakeup bench
* ==============================================================================

* One transient holds three wake-ups, because the co-simulated sequencer
* cannot be restarted by a reset. PD is high three times, from the supply
* ramp and after the first two wake-ups, and the static input moves to
* m = +m_static and then -m_static while PD is high. The deck sets t_idle_from
* and t_idle_to, the window of the supply current after the first READY,
* which must end before PD rises again.

.csparam t_again=t_again
.csparam t_idle_from=t_idle_from
.csparam t_idle_to=t_idle_to
.include benches/include/measure.spice
.model wake_sequencer_cosim d_cosim simulation="ivlng" delay=3u
+ sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]

iin_p 0 inp pwl(0 20n {t_again+0.1m} 20n {t_again+0.1m+5n} {20n*(1+m_static)}
+              {2*t_again+0.1m} {20n*(1+m_static)} {2*t_again+0.1m+5n} {20n*(1-m_static)})
iin_n 0 inn pwl(0 20n {t_again+0.1m} 20n {t_again+0.1m+5n} {20n*(1-m_static)}
+              {2*t_again+0.1m} {20n*(1-m_static)} {2*t_again+0.1m+5n} {20n*(1+m_static)})

.control
set num_threads=1
let t_stop = 3*t_again
tran 2u $&t_stop 0 2u
.endc

.include benches/include/powerdown.spice

.control
* A failed measure leaves the value below, which fails its row.
let iq = -1

set worst_error = 0
set worst_ready = 0
foreach wake 1 2 3
  let t_low = 0
  let t_ready = 1
  let outp_ready = 1
  let outn_ready = 1
  let outp_final = 0
  let outn_final = 0
  let t_final = $wake*t_again - 10u

  meas tran t_low when v(pd)=0.9 fall=$wake
  meas tran t_ready when v(ready)=0.9 rise=$wake
  meas tran outp_ready find i(vsense_p) at=$&t_ready
  meas tran outn_ready find i(vsense_n) at=$&t_ready
  meas tran outp_final find i(vsense_p) at=$&t_final
  meas tran outn_final find i(vsense_n) at=$&t_final
  if $wake = 1
    let t_late  = t_ready + t_idle_from
    let t_later = t_ready + t_idle_to
    if t_later < t_again
      meas tran iq avg i(vdda_src) from=$&t_late to=$&t_later
    else
      echo "error: the supply window runs into the next power-down"
    end
  end

  * error in percent of the full-scale signal current of one output (20 nA)
  let error = higher(abs(outp_ready - outp_final), abs(outn_ready - outn_final))/20n*100
  let ready_ms = (t_ready - t_low)*1e3
  echo "wake $wake: ready $&ready_ms ms, error $&error %, outputs $&outp_final $&outn_final A"
  if error > $worst_error
    set worst_error = "$&error"
  end
  if ready_ms > $worst_ready
    set worst_ready = "$&ready_ms"
  end
end

let idd_ua = -iq*1e6
echo "idd_ua = $&idd_ua"
echo "ready_ms = $worst_ready"
echo "settle_error_pct = $worst_error"
.endc
