* ==============================================================================
* bias_fixture.spice    supply, controls and bias blocks of the model decks
* ==============================================================================

* The deck sets trim_code (0 to 7) and fast_on (0 or 1).

vdda vdda 0 {vdd}

ven_src   en_src   0 {vdd}
vfast_src fast_src 0 {vdd*fast_on}
vt2_src   t2_src   0 {vdd*floor(trim_code/4)}
vt1_src   t1_src   0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vt0_src   t0_src   0 {vdd*(trim_code-2*floor(trim_code/2))}
ren   en_src   bias_en 1k
rfast fast_src fast    1k
rt2   t2_src   trim2   1k
rt1   t1_src   trim1   1k
rt0   t0_src   trim0   1k

xreference vdda 0 bias_en iref bias_reference
xmirror    vdda 0 bias_en fast trim2 trim1 trim0 iref
+          pbias_trim nbias_trim pbias_fixed nbias_fixed bias_mirror

* ------------------------------------------------------------------------------
* Probe units into held drains, read as I0 and I_F
* ------------------------------------------------------------------------------

xprobe_trim  probe_trim  pbias_trim  vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xprobe_fixed probe_fixed pbias_fixed vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20
+      ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vprobe_trim  probe_trim  0 0.9
vprobe_fixed probe_fixed 0 0.9
