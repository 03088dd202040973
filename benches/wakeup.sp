wakeup: supply ramp under PD, power-down current, wake-up and settling
* ==============================================================================
* wakeup.sp    power-down, wake-up time and settling of the whole IP
* ==============================================================================

* PD falls at 0.3, 4.7 and 9.1 ms. Each wake-up lasts long enough for the
* supply current to be read 1 to 2 ms after READY, and the power-down figures
* are the worst of the three intervals. The static input of the second and
* third wake-ups is full scale, so one input carries no current.
.param t_release=300u t_skew=0 t_hold=1 t_again=4.4m m_static=1
.param t_idle_from=1m t_idle_to=2m
.include benches/include/ip_fixture.spice
.include benches/include/biquad_ip.spice
.include benches/include/wakeup_runs.spice
.end
