wakeup_wave: one wake-up of the whole IP for the datasheet
* ==============================================================================
* wakeup_wave.sp    PD, controls, READY and outputs through one wake-up
* ==============================================================================

* The supplies ramp under PD, PD falls at 0.3 ms and the clock keeps running.
* A static input at m = 0.5 puts the two outputs apart.
.param t_release=300u t_skew=0 t_hold=1 t_again=1 m_static=0.5
.include benches/include/ip_fixture.spice
.include benches/include/biquad_ip.spice
.csparam period=period
.model wake_sequencer_cosim d_cosim simulation="ivlng" delay=3u
+ sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]

iin_p 0 inp dc {20n*(1+m_static)}
iin_n 0 inn dc {20n*(1-m_static)}

.control
set num_threads=1
save v(pd) v(ready) v(xdut.bias_en) v(xdut.pre) v(xdut.fast) i(vsense_p) i(vsense_n)
tran 2u 2.6m 0 2u

let outp_na = i(vsense_p)*1e9
let outn_na = i(vsense_n)*1e9
let pd_v = v(pd)
let ready_v = v(ready)
let bias_en_v = v(xdut.bias_en)
let pre_v = v(xdut.pre)
let fast_v = v(xdut.fast)
set wr_vecnames
set wr_singlescale
wrdata wakeup_wave.txt pd_v bias_en_v pre_v fast_v ready_v outp_na outn_na

* control edges after PD falls, in clock periods
let t_low = 0
let t_bias = 0
let t_pre = 0
let t_fast = 0
let t_fast_end = 0
let t_ready = 1
meas tran t_low when v(pd)=0.9 fall=1
meas tran t_bias when v(xdut.bias_en)=0.9 rise=1
meas tran t_pre when v(xdut.pre)=0.9 rise=1
meas tran t_fast when v(xdut.fast)=0.9 rise=1
meas tran t_fast_end when v(xdut.fast)=0.9 fall=1
meas tran t_ready when v(ready)=0.9 rise=1
let bias_periods = (t_bias - t_low)/period
let pre_periods = (t_pre - t_low)/period
let fast_periods = (t_fast - t_low)/period
let fast_end_periods = (t_fast_end - t_low)/period
let ready_periods = (t_ready - t_low)/period
let ready_ms = (t_ready - t_low)*1e3
echo "bias_periods = $&bias_periods"
echo "pre_periods = $&pre_periods"
echo "fast_periods = $&fast_periods"
echo "fast_end_periods = $&fast_end_periods"
echo "ready_periods = $&ready_periods"
echo "ready_ms = $&ready_ms"
.endc
.end
