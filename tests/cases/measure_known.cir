measure_known: shared measurement functions on signals with known answers
* ==============================================================================
* measure_known.cir    harmonic, THD, lower and higher on known values
* ==============================================================================

* Fundamental 3 nA at 200 Hz, second harmonic 30 pA in sine, third 10 pA in
* cosine, so THD is 20*log10(sqrt(30^2+10^2)/3000) = -39.54 dB.
b_signal x 0 v = 3n*sin(2*pi*200*time) + 30p*sin(2*pi*400*time) + 10p*cos(2*pi*600*time)
r_signal x 0 1
.include benches/include/measure.spice

.control
set num_threads=1
tran 5u 15m 2m 10u
linearize v(x)
let window = (time ge 5m)*(time lt 15m)

let h1  = harmonic(v(x), time, window, 200)
let h2  = harmonic(v(x), time, window, 400)
let h3  = harmonic(v(x), time, window, 600)
let thd = thd_db(v(x), time, window, 200)

let checks = vector(8)
let checks[0] = abs(h1/3n - 1) lt 1e-3
let checks[1] = abs(h2/30p - 1) lt 1e-2
let checks[2] = abs(h3/10p - 1) lt 1e-2
let checks[3] = abs(thd + 39.542) lt 0.05
let checks[4] = lower(2, 5) eq 2
let checks[5] = lower(5, 2) eq 2
let checks[6] = higher(-3, 1) eq 1
let checks[7] = higher(1, -3) eq 1
print h1 h2 h3 thd
print checks
let passed = mean(checks)*8
echo "known_passed = $&passed of 8"
.endc
.end
