trim: cutoff over the eight trim codes, best code against 1 kHz
* ==============================================================================
* trim.sp    trim search over the eight codes
* ==============================================================================

.param pre_level=0 fast_level=0 trim_code=0
.include benches/include/core_fixture.spice
.include benches/include/biquad_core.spice

iin_p 0 inp dc 20n ac 0.5
iin_n 0 inn dc 20n ac 0.5 180

.control
set num_threads=1
set best_error = 1e9
set best_code = -1
set code = 0

repeat 8
  alterparam trim_code = $code
  reset
  ac dec 40 10 100k
  let gain = db(i(vsense_p) - i(vsense_n))
  let cutoff = -1
  meas ac gain_dc find gain at=20
  let corner = gain_dc - 3.0103
  meas ac cutoff when gain=$&corner fall=1
  if cutoff < 0
    echo "trim code $code: no cutoff found"
    quit 1
  end
  let error = abs(cutoff - 1000)/10
  echo "cutoff_code$code = $&cutoff"
  if error < $best_error
    set best_error = "$&error"
    set best_code = "$code"
  end
  let next = $code + 1
  set code = "$&next"
end

echo "best_code = $best_code"
echo "cutoff_error_pct = $best_error"
.endc
.end
