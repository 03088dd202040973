ladder_integrator: common-mode gain of the drawn ladder integrators alone
* ==============================================================================
* ladder_integrator.sp    DC weights of the four ladder integrators
* ==============================================================================

* Each integrator is wired as in the ladder, on kit-device fixtures of the
* states that drive it. The fixtures and the integrators run on the ladder's
* trim line, two thirds of the biquad's, and share one drain rail, cascode
* and injection line as they share the replica's in the core. The states
* rest at the levels of the ladder's design (x1 to x4 at 2.38, 1.58, 1.14
* and 1.04 U) and follow the square of the absolute temperature as the bias
* does.

.param state_u=26n unit_trim='8.3n*2/3' unit_fixed=13.2n
.param drive_u=0 drive_x1=0 drive_x2=0 drive_x3=0 sign=1
.param level_x1=2.38 level_x2=1.58 level_x3=1.14 level_x4=1.04

* ------------------------------------------------------------------------------
* Supply and bias lines
* ------------------------------------------------------------------------------

vdda vdda 0 {vdd}
vpre pre 0 0
vvpre vpre_a 0 0

xptrim pbias_trim pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
biptrim pbias_trim 0 i = {unit_trim}*pwr((temper + 273.15)/300.15, 2)
xntrim nbias_trim nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
bintrim vdda nbias_trim i = {unit_trim}*pwr((temper + 273.15)/300.15, 2)
xpfixed pbias_fixed pbias_fixed vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
bipfixed pbias_fixed 0 i = {unit_fixed}*pwr((temper + 273.15)/300.15, 2)
xnfixed nbias_fixed nbias_fixed 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
binfixed vdda nbias_fixed i = {unit_fixed}*pwr((temper + 273.15)/300.15, 2)

* ------------------------------------------------------------------------------
* Injection, cascode and drain rail, as in the replica
* ------------------------------------------------------------------------------

xbs1 bmid pbias_fixed vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=12.45
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xbs2 bnode pbias_fixed bmid vdda sky130_fd_pr__pfet_01v8 w=1 l=12.45
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xbd bnode bnode 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xbls inject pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xbl inject inject bnode bnode sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xblk bnode nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xqf1 qnode pbias_fixed vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xqf2 qnode pbias_fixed vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xqd qnode qnode 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xqls qlift pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xql qlift qlift qnode qnode sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xqlk qnode nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xcs casc pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xcd casc casc qlift qlift sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xck qlift nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xr1 vdda casc rail rail sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xr2 vdda casc rail rail sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xr3 vdda casc rail rail sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xr4 vdda casc rail rail sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xr5 vdda casc rail rail sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xr6 vdda casc rail rail sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xr7 vdda casc rail rail sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xr8 vdda casc rail rail sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xrb rail nbias_fixed 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ------------------------------------------------------------------------------
* Driving states
* ------------------------------------------------------------------------------

* The input copies the compressor's, a half-unit diode with a two-unit lift.
* The ladder states are unit diodes with four-unit lifts at twice the line.
* Each run drives one state pair, in common mode (sign 1) or differentially
* (sign -1).
iu_p 0 u_p dc {state_u} ac {drive_u}
iu_n 0 u_n dc {state_u} ac {drive_u*sign}
ix1_p 0 x1_p dc {level_x1*state_u} ac {drive_x1}
ix1_n 0 x1_n dc {level_x1*state_u} ac {drive_x1*sign}
ix2_p 0 x2_p dc {level_x2*state_u} ac {drive_x2}
ix2_n 0 x2_n dc {level_x2*state_u} ac {drive_x2*sign}
ix3_p 0 x3_p dc {level_x3*state_u} ac {drive_x3}
ix3_n 0 x3_n dc {level_x3*state_u} ac {drive_x3*sign}
ix4_p 0 x4_p dc {level_x4*state_u} ac {0}
ix4_n 0 x4_n dc {level_x4*state_u} ac 0

xd_u_p u_p u_p 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4
+      ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xs_u_p lu_p pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl1_u_p lu_p lu_p u_p u_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl2_u_p lu_p lu_p u_p u_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xk_u_p u_p nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xd_u_n u_n u_n 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4
+      ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xs_u_n lu_n pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl1_u_n lu_n lu_n u_n u_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl2_u_n lu_n lu_n u_n u_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xk_u_n u_n nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xd_x1_p x1_p x1_p 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xs1_x1_p lx1_p pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs2_x1_p lx1_p pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl1_x1_p lx1_p lx1_p x1_p x1_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl2_x1_p lx1_p lx1_p x1_p x1_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl3_x1_p lx1_p lx1_p x1_p x1_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl4_x1_p lx1_p lx1_p x1_p x1_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xk1_x1_p x1_p nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xk2_x1_p x1_p nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xd_x1_n x1_n x1_n 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xs1_x1_n lx1_n pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs2_x1_n lx1_n pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl1_x1_n lx1_n lx1_n x1_n x1_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl2_x1_n lx1_n lx1_n x1_n x1_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl3_x1_n lx1_n lx1_n x1_n x1_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl4_x1_n lx1_n lx1_n x1_n x1_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xk1_x1_n x1_n nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xk2_x1_n x1_n nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xd_x2_p x2_p x2_p 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xs1_x2_p lx2_p pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs2_x2_p lx2_p pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl1_x2_p lx2_p lx2_p x2_p x2_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl2_x2_p lx2_p lx2_p x2_p x2_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl3_x2_p lx2_p lx2_p x2_p x2_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl4_x2_p lx2_p lx2_p x2_p x2_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xk1_x2_p x2_p nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xk2_x2_p x2_p nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xd_x2_n x2_n x2_n 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xs1_x2_n lx2_n pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs2_x2_n lx2_n pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl1_x2_n lx2_n lx2_n x2_n x2_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl2_x2_n lx2_n lx2_n x2_n x2_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl3_x2_n lx2_n lx2_n x2_n x2_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl4_x2_n lx2_n lx2_n x2_n x2_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xk1_x2_n x2_n nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xk2_x2_n x2_n nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xd_x3_p x3_p x3_p 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xs1_x3_p lx3_p pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs2_x3_p lx3_p pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl1_x3_p lx3_p lx3_p x3_p x3_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl2_x3_p lx3_p lx3_p x3_p x3_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl3_x3_p lx3_p lx3_p x3_p x3_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl4_x3_p lx3_p lx3_p x3_p x3_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xk1_x3_p x3_p nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xk2_x3_p x3_p nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xd_x3_n x3_n x3_n 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xs1_x3_n lx3_n pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs2_x3_n lx3_n pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl1_x3_n lx3_n lx3_n x3_n x3_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl2_x3_n lx3_n lx3_n x3_n x3_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl3_x3_n lx3_n lx3_n x3_n x3_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl4_x3_n lx3_n lx3_n x3_n x3_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xk1_x3_n x3_n nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xk2_x3_n x3_n nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xd_x4_p x4_p x4_p 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xs1_x4_p lx4_p pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs2_x4_p lx4_p pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl1_x4_p lx4_p lx4_p x4_p x4_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl2_x4_p lx4_p lx4_p x4_p x4_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl3_x4_p lx4_p lx4_p x4_p x4_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl4_x4_p lx4_p lx4_p x4_p x4_p sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xk1_x4_p x4_p nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xk2_x4_p x4_p nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

xd_x4_n x4_n x4_n 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xs1_x4_n lx4_n pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs2_x4_n lx4_n pbias_trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl1_x4_n lx4_n lx4_n x4_n x4_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl2_x4_n lx4_n lx4_n x4_n x4_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl3_x4_n lx4_n lx4_n x4_n x4_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xl4_x4_n lx4_n lx4_n x4_n x4_n sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xk1_x4_n x4_n nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xk2_x4_n x4_n nbias_trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ------------------------------------------------------------------------------
* Integrators under test, wired as in the ladder
* ------------------------------------------------------------------------------

* Integrator 1 takes the input on two units and x2 crossed, with its damping
* on. Integrators 2 and 3 take the state before and the state after crossed,
* with one and two units of injection. Integrator 4 takes x3 alone, with its
* damping on. The half lines are off and the precharge switches open.
xdut1 vdda 0 lu_p lu_n lu_p lu_n s1_p s1_n ls1_p ls1_n nbias_trim 0 pre vpre_a rail casc
+     pbias_trim nbias_trim lx2_n lx2_p vdda lx2_n lx2_p ladder_integrator1
xdut2 vdda 0 lx1_p lx1_n lx1_p lx1_n s2_p s2_n ls2_p ls2_n 0 inject pre vpre_a rail casc
+     pbias_trim nbias_trim lx3_n lx3_p vdda lx3_n lx3_p ladder_integrator2
xdut3 vdda 0 lx2_p lx2_n lx2_p lx2_n s3_p s3_n ls3_p ls3_n 0 inject pre vpre_a rail casc
+     pbias_trim nbias_trim lx4_n lx4_p vdda lx4_n lx4_p ladder_integrator3
xdut4 vdda 0 lx3_p lx3_n lx3_p lx3_n s4_p s4_n ls4_p ls4_n nbias_trim inject pre vpre_a rail casc
+     pbias_trim nbias_trim 0 0 vdda 0 0 ladder_integrator4

* ------------------------------------------------------------------------------
* State readout, expander devices into a held drain
* ------------------------------------------------------------------------------

xc1p read1_p casc d1p 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo1p d1p s1_p 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xc1n read1_n casc d1n 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo1n d1n s1_n 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xc2p read2_p casc d2p 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo2p d2p s2_p 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xc2n read2_n casc d2n 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo2n d2n s2_n 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xc3p read3_p casc d3p 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo3p d3p s3_p 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xc3n read3_n casc d3n 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo3n d3n s3_n 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xc4p read4_p casc d4p 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo4p d4p s4_p 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xc4n read4_n casc d4n 0 sky130_fd_pr__nfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo4n d4n s4_n 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4
+      ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
vread1_p drain read1_p 0
vread1_n drain read1_n 0
vread2_p drain read2_p 0
vread2_n drain read2_n 0
vread3_p drain read3_p 0
vread3_n drain read3_n 0
vread4_p drain read4_p 0
vread4_n drain read4_n 0
vdrain drain 0 0.9

.control
set num_threads=1

* quiescent states in units of U
op
let u0     = @iu_p[dc]
let rest1  = (i(vread1_p) + i(vread1_n))/(2*u0)
let rest2  = (i(vread2_p) + i(vread2_n))/(2*u0)
let rest3  = (i(vread3_p) + i(vread3_n))/(2*u0)
let rest4  = (i(vread4_p) + i(vread4_n))/(2*u0)
let states = vector(8)
let states[0] = i(vread1_p)
let states[1] = i(vread1_n)
let states[2] = i(vread2_p)
let states[3] = i(vread2_n)
let states[4] = i(vread3_p)
let states[5] = i(vread3_n)
let states[6] = i(vread4_p)
let states[7] = i(vread4_n)
let lowest  = vecmin(states)
let highest = vecmax(states)
set rest1 = "$&rest1"
set rest2 = "$&rest2"
set rest3 = "$&rest3"
set rest4 = "$&rest4"
set state_ok = 0
if lowest > 0.5*u0 & highest < 8*u0
  set state_ok = 1
end

* Every weight is read from a linear run at 10 mHz, where the capacitors
* carry under 1e-4 of a unit weight. Each run drives the state pair that
* feeds one integrator.
*
* The wiring implies a common-mode gain of the input weight over the damping
* plus kappa (mirror outputs / 2 - 1), and a differential gain of the input
* weight over the damping: 2 / 1.5 and 2 / 1 for integrator 1, 1 / 2.5 and
* 1 / 3 in common mode for integrators 2 and 3, 1 / 1.5 and 1 / 1 for
* integrator 4. Integrators 2 and 3 have no differential loss, and their leak
* is the inverse of their differential gain.
alterparam drive_u=1
reset
ac lin 1 10m 10m
let cm_ratio1 = real(i(vread1_p) + i(vread1_n))/2/(2/1.5)
set cm_ratio1 = "$&cm_ratio1"

alterparam drive_u=0
alterparam drive_x1=1
reset
ac lin 1 10m 10m
let cm_ratio2 = real(i(vread2_p) + i(vread2_n))/2/(1/2.5)
set cm_ratio2 = "$&cm_ratio2"

alterparam drive_x1=0
alterparam drive_x2=1
reset
ac lin 1 10m 10m
let cm_ratio3 = real(i(vread3_p) + i(vread3_n))/2/(1/3)
set cm_ratio3 = "$&cm_ratio3"

alterparam drive_x2=0
alterparam drive_x3=1
reset
ac lin 1 10m 10m
let cm_ratio4 = real(i(vread4_p) + i(vread4_n))/2/(1/1.5)
set cm_ratio4 = "$&cm_ratio4"

* differential drive of the same pairs
alterparam sign=-1
alterparam drive_x3=0
alterparam drive_u=1
reset
ac lin 1 10m 10m
let dm_ratio1 = real(i(vread1_p) - i(vread1_n))/2/2
set dm_ratio1 = "$&dm_ratio1"

alterparam drive_u=0
alterparam drive_x1=1
reset
ac lin 1 10m 10m
let dm_leak2 = 2/real(i(vread2_p) - i(vread2_n))
set dm_leak2 = "$&dm_leak2"

alterparam drive_x1=0
alterparam drive_x2=1
reset
ac lin 1 10m 10m
let dm_leak3 = 2/real(i(vread3_p) - i(vread3_n))
set dm_leak3 = "$&dm_leak3"

alterparam drive_x2=0
alterparam drive_x3=1
reset
ac lin 1 10m 10m
let dm_ratio4 = real(i(vread4_p) - i(vread4_n))/2/1
set dm_ratio4 = "$&dm_ratio4"

if $state_ok
  echo "cm_ratio1 = $cm_ratio1"
  echo "cm_ratio2 = $cm_ratio2"
  echo "cm_ratio3 = $cm_ratio3"
  echo "cm_ratio4 = $cm_ratio4"
  echo "dm_ratio1 = $dm_ratio1"
  echo "dm_ratio4 = $dm_ratio4"
  echo "dm_leak2 = $dm_leak2"
  echo "dm_leak3 = $dm_leak3"
  echo "rest1 = $rest1"
  echo "rest2 = $rest2"
  echo "rest3 = $rest3"
  echo "rest4 = $rest4"
else
  echo "states out of range: $rest1 $rest2 $rest3 $rest4 U"
end
.endc
.end
