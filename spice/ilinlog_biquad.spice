* ==============================================================================
* ilinlog_biquad.spice    whole IP: analog core, sequencer and drivers
* ==============================================================================

* The sequencer runs in Icarus through d_cosim. Each deck that uses this file
* defines the model wake_sequencer_cosim with the path of the compiled vvp,
* because only a deck knows the project's root.
*
* Every deck gives the model delay=3u, longer than the benches' 2 us maximum
* step. d_cosim then passes every output of the sequencer on from inside the
* analog step in which it arose. With a shorter delay it cuts that step back
* to just past the output, and when ngspice shortened the retried step again
* it ended before the time that Icarus had reached, which the shim reports as
* a time reversal (0.9 ns short at ff, 1.98 V, 0 C with the default 1 ns).
* The controls and READY lag each clock edge by 3 us, a tenth of a period.

.model ilinlog_adc adc_bridge(in_low=0.5 in_high=1.0)
.model ilinlog_dac dac_bridge(out_low=0 out_high=1.8 t_rise=2n t_fall=2n)

.subckt ilinlog_biquad vdda vddd vss inp inn outp outn clk pd trim2 trim1 trim0 ready

xcore vdda vss inp inn outp outn bias_en pre fast trim2 trim1 trim0 ilinlog_biquad_core

.include spice/ilinlog_control.spice

.ends ilinlog_biquad
