function: passband gain and stopband rejection of the whole IP
* ==============================================================================
* function.sp    200 Hz and 6 kHz tones through the whole IP after wake-up
* ==============================================================================

* The clock stops in a low half after READY, 76.75 periods from the start.
.param t_release=300u t_skew=0 t_hold={76.75*period} t_again=1 t_tone=3.0m m_tone=0.25
* One period of the 200 Hz tone is judged, 2 ms after the tones start.
.param t_window={t_tone+2m} t_stop={t_tone+7m}
.include benches/include/ip_fixture.spice
.include benches/include/biquad_ip.spice
.include benches/include/function_runs.spice
.end
