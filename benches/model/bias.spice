* ==============================================================================
* bias.spice    I0 over the trim codes, fast gain and fixed unit
* ==============================================================================

.param trim_code=0 fast_on=0
.include benches/model/bias_fixture.spice

.control
set num_threads=1
set code = 0
set started = 1
set sum_i = 0
set sum_ci = 0

* Values pass between runs as strings, because each op makes a new plot.
repeat 8
  alterparam trim_code = $code
  reset
  op
  let i0 = i(vprobe_trim)
  echo "i0_code$code = $&i0"
  if i0 < 1n
    set started = 0
  end
  if $code = 4
    set i0_mid = "$&i0"
    let i_fixed = i(vprobe_fixed)
    set i_fixed = "$&i_fixed"
  end
  let sum_i = $sum_i + i0
  let sum_ci = $sum_ci + ($code - 3.5)*i0
  set sum_i = "$&sum_i"
  set sum_ci = "$&sum_ci"
  let next = $code + 1
  set code = "$&next"
end

* least-squares slope over the codes (sum of (code - 3.5)^2 is 42), per I0 at code 4
let trim_step = $sum_ci/42/$i0_mid
set trim_step = "$&trim_step"

alterparam trim_code = 4
alterparam fast_on = 1
reset
op
let fast_gain = i(vprobe_trim)/$i0_mid

if $started
  echo "i0_mid = $i0_mid"
  echo "trim_step = $trim_step"
  echo "fast_gain = $&fast_gain"
  echo "i_fixed = $i_fixed"
else
  echo "error: a trimmed line did not start"
end
.endc
