* ==============================================================================
* ladder_ip.spice    whole ladder IP as the device under test
* ==============================================================================

.include spice/ilinlog_ladder_core.spice
.include spice/ilinlog_ladder.spice
xdut vdda vddd 0 inp inn outp outn clk pd trim2 trim1 trim0 ready ilinlog_ladder
