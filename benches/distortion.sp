distortion: THD and output common-mode shift at 200 Hz, m = 0.5
* ==============================================================================
* distortion.sp    200 Hz tone through the whole IP, clock held after ready
* ==============================================================================

* The clock stops in a low half after READY, 76.75 periods from the start.
.param t_release=300u t_skew=0 t_hold={76.75*period} t_again=1 t_tone=3.0m m_tone=0.5
* One period of the tone is judged, 2 ms after it starts.
.param t_window={t_tone+2m} t_stop={t_tone+7m}
.include benches/include/ip_fixture.spice
.include benches/include/biquad_ip.spice
.include benches/include/distortion_runs.spice
.end
