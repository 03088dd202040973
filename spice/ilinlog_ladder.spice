* ==============================================================================
* ilinlog_ladder.spice    whole ladder IP: core, sequencer and drivers
* ==============================================================================

* A drop-in for ilinlog_biquad, with the same pins, sequencer co-simulation,
* receivers and drivers. Each deck defines wake_sequencer_cosim as for the
* biquad, with delay=3u.

.model ilinlog_adc adc_bridge(in_low=0.5 in_high=1.0)
.model ilinlog_dac dac_bridge(out_low=0 out_high=1.8 t_rise=2n t_fall=2n)

.subckt ilinlog_ladder vdda vddd vss inp inn outp outn clk pd trim2 trim1 trim0 ready

xcore vdda vss inp inn outp outn bias_en pre fast trim2 trim1 trim0 ilinlog_ladder_core

.include spice/ilinlog_control.spice

.ends ilinlog_ladder
