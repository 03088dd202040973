wakeup: supply ramp under PD, power-down current, wake-up and settling of the ladder
* ==============================================================================
* wakeup.sp    power-down, wake-up time and settling of the whole ladder IP
* ==============================================================================

* Each wake-up lasts 142 clock periods (4.33 ms), and the clock stops 76.75
* periods after each PD rise, after READY, to shorten the run. PD falls at
* 0.3, 4.64 and 8.99 ms, a third of a clock period later in each interval.
.param t_release=300u t_skew={period/3} t_hold={76.75*period} t_again={142*period} m_static=0.9
.param t_idle_from=1m t_idle_to=2m
.include benches/include/ip_fixture.spice
.include benches/include/ladder_ip.spice
.include benches/include/wakeup_runs.spice
.end
