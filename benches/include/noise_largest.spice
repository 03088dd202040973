* ==============================================================================
* noise_largest.spice    largest integrated noise contributions by device
* ==============================================================================

* Include this after the deck's own control section. ngspice runs control
* sections in order, so this one reads noise2 of the first .noise run, which
* must have a summary point for every frequency. The deck sets noise_load to
* the resistance that turns output volts into amperes and noise_devices to a
* scratch file. Kit MOS devices and the body and head of kit resistors are
* ranked, each as its own total. An empty list still gives one empty word,
* which is skipped.

.control
setplot noise2
print all > $noise_devices
set largest = ( `grep -e '^onoise_total[.]m[.].*[.]msky130_fd_pr__[a-z0-9_]* ' -e '^onoise_total_r[.].*[.]r[a-z]* ' $noise_devices | sort -g -r -k 3 | head -n 10 | cut -d ' ' -f 1` )

set rank = 0
foreach device $largest
  strcmp is_empty x$device x
  if $is_empty = 0
    continue
  end
  let contribution_pa = $device/$noise_load*1e12
  let rank = $rank + 1
  set rank = "$&rank"
  echo "noise contribution $rank: $&contribution_pa pA rms, $device"
end
if $rank = 0
  echo "error: noise2 holds no per-device totals"
end
setplot const
.endc
