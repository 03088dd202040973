integrator: common-mode gain and differential leak of one integrator
* ==============================================================================
* integrator.sp    DC weights of one log_integrator
* ==============================================================================

* The integrator is wired as integrator 1 of the core (damping and injection
* off). Its input lifts are drawn as in the compressor (one lift unit), its
* feedback lifts as in an integrator (two lift units), and the project's
* expander reads its states as currents.

.param state_u=26n ac_p=1 ac_n=-1 fb_p=0 fb_n=0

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
xdiode node node vss vss sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xsource lift pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xlift lift lift node node sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xsink node nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends state_lift

.subckt integrator_lift vdda vss node lift pbias nbias
xdiode node node vss vss sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xsource lift pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xlift1 lift lift node node sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xlift2 lift lift node node sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xsink node nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends integrator_lift

iin_p  0 u_p  dc {state_u} ac {ac_p}
iin_n  0 u_n  dc {state_u} ac {ac_n}
ifb_p  0 y_n  dc {state_u} ac {fb_p}
ifb_n  0 y_p  dc {state_u} ac {fb_n}
xinput_p    vdda 0 u_p lu_p pbias_trim nbias_trim state_lift
xinput_n    vdda 0 u_n lu_n pbias_trim nbias_trim state_lift
xfeedback_p vdda 0 y_n ly_n pbias_trim nbias_trim integrator_lift
xfeedback_n vdda 0 y_p ly_p pbias_trim nbias_trim integrator_lift

* ------------------------------------------------------------------------------
* Integrator under test, wired as integrator 1
* ------------------------------------------------------------------------------

xdut vdda 0 lu_p lu_n ly_n ly_p a_p a_n la_p la_n 0 0 pre vpre_a rail casc
+    pbias_trim nbias_trim ly_n ly_p log_integrator

* ------------------------------------------------------------------------------
* State readout, the output expander into a held drain
* ------------------------------------------------------------------------------

xreadout 0 casc a_p a_n read_p read_n exp_expander
vread_p drain read_p 0
vread_n drain read_n 0
vdrain  drain 0 0.9

.control
set num_threads=1

* quiescent states
op
let u0          = @iin_p[dc]
let x_p0        = i(vread_p)
let x_n0        = i(vread_n)
let state_ratio = (x_p0 + x_n0)/(2*u0)
let state_p_na  = x_p0*1e9
let state_n_na  = x_n0*1e9
set state_ratio = "$&state_ratio"
set state_p_na  = "$&state_p_na"
set state_n_na  = "$&state_n_na"
set state_ok = 0
if x_p0 > 0.5*u0 & x_n0 > 0.5*u0 & x_p0 < 8*u0 & x_n0 < 8*u0
  set state_ok = 1
end

* The integrator is nearly lossless for a differential input, so its DC
* weights are read from a linear run at 10 mHz, where its capacitors carry
* less than 1e-4 of a unit weight.
ac lin 1 10m 10m
let dm_leak = 2/real(i(vread_p) - i(vread_n))
set dm_leak = "$&dm_leak"

alterparam ac_n=1
reset
ac lin 1 10m 10m
let cm_gain = real(i(vread_p) + i(vread_n))/2
set cm_gain = "$&cm_gain"

* feedback weight against the input weight, differential drive on the y lifts
alterparam ac_p=0
alterparam ac_n=0
alterparam fb_p=1
alterparam fb_n=-1
reset
ac lin 1 10m 10m
let fb_weight = ($dm_leak/2)*real(i(vread_n) - i(vread_p))
set fb_weight = "$&fb_weight"

if $state_ok
  echo "cm_gain = $cm_gain"
  echo "dm_leak = $dm_leak"
  echo "fb_weight = $fb_weight"
  echo "state_ratio = $state_ratio"
  echo "state_p_na = $state_p_na"
  echo "state_n_na = $state_n_na"
else
  echo "states out of range: $state_p_na $state_n_na nA"
end
.endc
.end
