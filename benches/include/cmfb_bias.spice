* ==============================================================================
* cmfb_bias.spice    supplies and bias of the common-mode loop benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

vdda   vdda   0  {vdd}
ven    en     0  {vdd}
vfast  fast   0  0
vtrim2 trim2  0  {vdd}
vtrim1 trim1  0  0
vtrim0 trim0  0  0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xref  vdda 0 en iref bias_reference
xbias vdda 0 en fast trim2 trim1 trim0 iref pbias_trim nbias_trim pbias_fixed nbias_fixed bias_mirror
