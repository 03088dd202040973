* ==============================================================================
* measure.spice    shared measurement functions of the benches
* ==============================================================================

* harmonic: amplitude of the component of x at frequency f, over the samples
* where window is 1. x and t must come from a linearized plot, and the window
* must hold a whole number of periods of f.
* lower and higher: the smaller and the larger of two scalars.

.control
define harmonic(x, t, window, f) 2*sqrt(mean(x*cos(2*pi*f*t)*window)^2 + mean(x*sin(2*pi*f*t)*window)^2)/mean(window)
define thd_db(x, t, window, f) 10*log10((harmonic(x, t, window, 2*f)^2 + harmonic(x, t, window, 3*f)^2 + harmonic(x, t, window, 4*f)^2 + harmonic(x, t, window, 5*f)^2)/harmonic(x, t, window, f)^2)
define lower(a, b) (a + b - abs(a - b))/2
define higher(a, b) (a + b + abs(a - b))/2
.endc
