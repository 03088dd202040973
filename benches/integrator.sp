integrator: common-mode gain and differential leak of one integrator
* ==============================================================================
* integrator.sp    DC weights of one log_integrator
* ==============================================================================

* The integrator is wired as integrator 1 of the core (damping and injection
* off). Its input and feedback lifts come from unit diodes and lifts drawn as
* in the compressor, and the project's expander reads its states as currents.

.param state_u=26n

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------

vdda vdda 0 {vdd}
ven  en_src 0 {vdd}
ren  en_src bias_en 1k
vpre pre 0 0
vlow low 0 0

* ------------------------------------------------------------------------------
* Bias, drain rail and cascode line of the core
* ------------------------------------------------------------------------------

xreference vdda 0 bias_en iref bias_reference
xmirror    vdda 0 bias_en low low vdda low iref
+          pbias_trim nbias_trim pbias_fixed nbias_fixed bias_mirror
xreplica   vdda 0 bias_en pre vpre_a vpre_y inject rail casc
+          pbias_trim nbias_trim pbias_fixed nbias_fixed precharge_replica

* ------------------------------------------------------------------------------
* Input and feedback states, unit diodes with unit lifts
* ------------------------------------------------------------------------------

.subckt state_lift vdda vss node lift pbias nbias
xdiode node node vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsource lift pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xlift lift lift node node sky130_fd_pr__nfet_01v8 w=4 l=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsink node nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends state_lift

iin_p  0 u_p  dc {state_u}
iin_n  0 u_n  dc {state_u}
ifb_p  0 y_n  dc {state_u}
ifb_n  0 y_p  dc {state_u}
xinput_p    vdda 0 u_p lu_p pbias_trim nbias_trim state_lift
xinput_n    vdda 0 u_n lu_n pbias_trim nbias_trim state_lift
xfeedback_p vdda 0 y_n ly_n pbias_trim nbias_trim state_lift
xfeedback_n vdda 0 y_p ly_p pbias_trim nbias_trim state_lift

* ------------------------------------------------------------------------------
* Integrator under test, wired as integrator 1
* ------------------------------------------------------------------------------

xdut vdda 0 lu_p lu_n ly_n ly_p a_p a_n la_p la_n 0 0 pre vpre_a rail casc
+    pbias_trim nbias_trim log_integrator

* ------------------------------------------------------------------------------
* State readout, the output expander into a held drain
* ------------------------------------------------------------------------------

xreadout 0 casc a_p a_n read_p read_n exp_expander
vread_p drain read_p 0
vread_n drain read_n 0
vdrain  drain 0 0.9

.control
set num_threads=1
let step = 0.01
set step = 0.01

* quiescent
op
let u0 = @iin_p[dc]
set u0 = "$&u0"
set x_p0 = "$&i(vread_p)"
set x_n0 = "$&i(vread_n)"

* common-mode step of the input
let up = u0*(1 + step)
alter iin_p dc = $&up
alter iin_n dc = $&up
op
set x_pc = "$&i(vread_p)"
set x_nc = "$&i(vread_n)"

* differential step of the input
let un = $u0*(1 - $step)
alter iin_n dc = $&un
op
let x_pd = i(vread_p)
let x_nd = i(vread_n)

let u0   = $u0
let x_p0 = $x_p0
let x_n0 = $x_n0
let x_pc = $x_pc
let x_nc = $x_nc
let cm_gain = ((x_pc + x_nc) - (x_p0 + x_n0))/(2*u0*step)
let dm_leak = (2*u0*step)/((x_pd - x_nd) - (x_pc - x_nc))
let state_ratio = (x_p0 + x_n0)/(2*u0)

if x_p0 > 0.5*u0 & x_n0 > 0.5*u0 & x_p0 < 8*u0 & x_n0 < 8*u0
  echo "cm_gain = $&cm_gain"
  echo "dm_leak = $&dm_leak"
  echo "state_ratio = $&state_ratio"
  let state_p_na = x_p0*1e9
  echo "state_p_na = $&state_p_na"
else
  echo "states out of range: $&x_p0 $&x_n0"
end
.endc
.end
