* ==============================================================================
* biquad_core.spice    biquad core as the device under test
* ==============================================================================

.include spice/ilinlog_biquad_core.spice
xdut vdda 0 inp inn outp outn bias_en pre fast trim2 trim1 trim0 ilinlog_biquad_core
