* ==============================================================================
* noise_runs.spice    noise and THD sweep of the dynamic range bench
* ==============================================================================

.include benches/include/measure.spice

iin_p 0 inp dc 20n ac 0.5     sin(20n {20n*m_tone} 200 0)
iin_n 0 inn dc 20n ac 0.5 180 sin(20n {-20n*m_tone} 200 0)

.control
set num_threads=1

* Output noise current from 0.5 Hz to 1 kHz. The loads are noiseless, so
* this is the filter's own noise, read as voltage across 10 kOhm.
noise v(outp, outn) iin_p dec 20 0.5 1k 1
setplot noise2
let noise_rms = onoise_total/10k
let noise_rms_pa = noise_rms*1e12
echo "noise_rms_pa = $&noise_rms_pa"
set noise_load = 10k
set noise_devices = noise_devices.txt
setplot const

* THD against modulation index over one period of the tone; the -40 dB point
* is interpolated in dB
set m_low = 0
set thd_low = -200
set m_40 = 1
set found = 0
foreach m_value 0.5 0.7 0.85 1
  alterparam m_tone = $m_value
  reset
  tran 5u 10m 4m 10u
  linearize i(vsense_p) i(vsense_n)
  let window = (time ge 5m)*(time lt 10m)
  let thd = thd_db(i(vsense_p) - i(vsense_n), time, window, 200)
  let m_percent = $m_value*100
  echo "thd_m$&m_percent = $&thd"
  if $found = 0
    if thd > -40
      let m_cross = $m_low + ($m_value - $m_low)*(-40 - $thd_low)/($&thd - $thd_low)
      set m_40 = "$&m_cross"
      set found = 1
    end
  end
  set m_low = $m_value
  set thd_low = "$&thd"
end

let signal_rms = 2*$m_40*20n/sqrt(2)
let dynamic_range_db = 20*log10(signal_rms/noise2.noise_rms)
echo "m_at_40db = $m_40"
echo "dynamic_range_db = $&dynamic_range_db"
.endc

.include benches/include/noise_largest.spice
