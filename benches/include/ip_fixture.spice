* ==============================================================================
* ip_fixture.spice    supplies, pins and loads of the whole-IP benches
* ==============================================================================

* Each bench that includes this file drives inp and inn with its own current
* sources and sets these times:
*   t_release  PD release after each PD rise
*   t_hold     clock stop after each PD rise, placed in a low half of the
*              clock, or past the end of the run to keep it running
*   t_again    PD raised again at t_again and 2*t_again, or past the end of
*              the run for a single wake-up
*   t_skew     delay added to each later release, so that the releases meet
*              the clock at other phases
* The device under test follows as its own include (biquad_ip.spice or
* ladder_ip.spice), named xdut.
*
* The clock restarts each time PD rises and stops again t_hold later. With
* t_again a whole number of clock periods it restarts at the start of a
* period, so no edge is cut.

.param period=30.5176u

* ------------------------------------------------------------------------------
* Supplies, ramped with PD high
* ------------------------------------------------------------------------------

vdda_src vdda 0 pwl(0 0 50u {vdd})
vddd_src vddd 0 pwl(0 0 50u {vddd})

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

vpd_src   pd_first 0 pwl(0 0 50u {vddd} {t_release} {vddd} {t_release+5n} 0)
vpd_again pd_src pd_first pwl(0 0 {t_again} 0 {t_again+5n} {vddd}
+         {t_again+t_release+t_skew} {vddd} {t_again+t_release+t_skew+5n} 0
+         {2*t_again} 0 {2*t_again+5n} {vddd}
+         {2*t_again+t_release+2*t_skew} {vddd} {2*t_again+t_release+2*t_skew+5n} 0)
rpd       pd_src pd 1k

vclk_free clk_free 0 pulse(0 {vddd} 0 5n 5n {period/2-5n} {period})
bclk_src  clk_src  0 v = v(clk_free)*u({t_hold} - (time - {t_again}*floor(time/{t_again})))
rclk      clk_src  clk 1k
cclk      clk      0 20f

vtrim_high trim_high 0 {vddd}
rt2 trim_high trim2 1k
rt1 trim1     0     1k
rt0 trim0     0     1k

cready ready 0 20f

.include benches/include/terminations.spice
