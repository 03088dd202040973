* ==============================================================================
* biquad_ip.spice    whole biquad IP as the device under test
* ==============================================================================

.include spice/ilinlog_biquad_core.spice
.include spice/ilinlog_biquad.spice
xdut vdda vddd 0 inp inn outp outn clk pd trim2 trim1 trim0 ready ilinlog_biquad
