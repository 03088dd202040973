* ==============================================================================
* ladder_core.spice    ladder core as the device under test
* ==============================================================================

.include spice/ilinlog_ladder_core.spice
xdut vdda 0 inp inn outp outn bias_en pre fast trim2 trim1 trim0 ilinlog_ladder_core
