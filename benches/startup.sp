startup: bias reference start-up after a supply ramp
* ==============================================================================
* startup.sp    bias reference start-up after a supply ramp
* ==============================================================================

* Gear integration, because the trapezoidal rule rings on these nA branch currents
.option method=gear

* ------------------------------------------------------------------------------
* Supply ramp with the bias held off, then enable
* ------------------------------------------------------------------------------
.param tramp = 50u
.param ten   = 70u    $ t_en below must match

Vdda  vdda 0    pwl(0 0 {tramp} {vdd})
Ven   en_s 0    pwl(0 0 {ten} 0 {ten + 5n} {vdd})
Ren   en_s en   1k
Vfast fast 0    0
Vt2   trim2 0   {vdd}
Vt1   trim1 0   0
Vt0   trim0 0   0

* ------------------------------------------------------------------------------
* Bias pair, with the rest of the IP as 10 pF on each line
* ------------------------------------------------------------------------------
Xref    vdda 0 en iref_o bias_reference
Viref   iref_o iref 0
Xmirror vdda 0 en fast trim2 trim1 trim0 iref pbias_trim nbias_trim pbias_fixed nbias_fixed bias_mirror

Cpt pbias_trim  vdda 10p
Cpf pbias_fixed vdda 10p
Cnt nbias_trim  0    10p
Cnf nbias_fixed 0    10p

.control
set num_threads=1
save i(viref)
let t_en = 70u
tran 0.1u 570u

* Settling is the last exit from a 2% band around the final iref. The 5 nA
* crossing is required, so a reference that never starts fails both figures.
meas tran t_start when i(viref)=5n rise=1
meas tran iref_end find i(viref) at=565u
let err = abs(i(viref) - iref_end) / abs(iref_end)
meas tran t_settle when err=0.02 cross=last
let settle_us = (max(t_settle, t_start) - t_en) * 1e6
let iref_na   = iref_end * 1e9 + 0 * t_start
echo "settle_us = $&settle_us"
echo "iref_na = $&iref_na"
.endc

.end
