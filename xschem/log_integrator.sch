v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {log_integrator.sch  log-domain integrator, two state nodes} 0 -260 0 0 0.5 0.5 {}
T {Ports} -400 -180 0 0 0.35 0.35 {}
C {iopin.sym} -340 -120 0 0 {name=p1 lab=vdda}
C {iopin.sym} -340 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -40 0 0 {name=p3 lab=lip}
C {ipin.sym} -340 0 0 0 {name=p4 lab=lin}
C {ipin.sym} -340 40 0 0 {name=p5 lab=lfp}
C {ipin.sym} -340 80 0 0 {name=p6 lab=lfn}
C {opin.sym} -340 120 0 0 {name=p7 lab=xp}
C {opin.sym} -340 160 0 0 {name=p8 lab=xn}
C {opin.sym} -340 200 0 0 {name=p9 lab=lxp}
C {opin.sym} -340 240 0 0 {name=p10 lab=lxn}
C {ipin.sym} -340 280 0 0 {name=p11 lab=damp}
C {ipin.sym} -340 320 0 0 {name=p12 lab=inject}
C {ipin.sym} -340 360 0 0 {name=p13 lab=pre}
C {ipin.sym} -340 400 0 0 {name=p14 lab=vpre}
C {ipin.sym} -340 440 0 0 {name=p15 lab=rail}
C {ipin.sym} -340 480 0 0 {name=p16 lab=casc}
C {ipin.sym} -340 520 0 0 {name=p17 lab=pbias_trim}
C {ipin.sym} -340 560 0 0 {name=p18 lab=nbias_trim}
T {State node xp} 0 -140 0 0 0.35 0.35 {}
T {Node capacitor} 0 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 40 0 0 {name=Cp model=cap_mim_m3_1 W=30 L=29.2 MF=22 spiceprefix=X}
C {lab_pin.sym} 60 10 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 60 70 0 0 {name=l20 lab=vss}
T {22 x 30x29.2 um, 38.9 pF typ, sets f0} 150 32 0 0 0.16 0.16 {}
T {E+ input, feedback, injection} 400 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 40 0 0 {name=Minp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 10 2 1 {name=l21 lab=rail}
C {lab_pin.sym} 420 40 0 0 {name=l22 lab=lip}
C {lab_pin.sym} 460 70 2 1 {name=l23 lab=xp}
C {lab_pin.sym} 460 40 2 1 {name=l24 lab=xp}
T {unit, weight I0, drain on rail} 520 32 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=Mfbp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 130 2 1 {name=l25 lab=rail}
C {lab_pin.sym} 420 160 0 0 {name=l26 lab=lfp}
C {lab_pin.sym} 460 190 2 1 {name=l27 lab=xp}
C {lab_pin.sym} 460 160 2 1 {name=l28 lab=xp}
T {unit, weight I0, drain on rail} 520 152 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 280 0 0 {name=Minjp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 250 2 1 {name=l29 lab=rail}
C {lab_pin.sym} 420 280 0 0 {name=l30 lab=inject}
C {lab_pin.sym} 460 310 2 1 {name=l31 lab=xp}
C {lab_pin.sym} 460 280 2 1 {name=l32 lab=xp}
T {unit, weight I0 x B} 520 272 0 0 0.16 0.16 {}
T {rail sits at the lift of a Y node, so V_DS matches the lift diode} 400 360 0 0 0.16 0.16 {}
T {E- cross term} 1100 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 40 0 0 {name=Mpd1p W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 10 2 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1120 40 0 0 {name=l34 lab=dxp}
C {lab_pin.sym} 1160 70 2 1 {name=l35 lab=dxp}
C {lab_pin.sym} 1160 40 2 1 {name=l36 lab=vdda}
T {mirror input, two units} 1220 32 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 40 0 0 {name=Mpd2p W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 10 2 1 {name=l37 lab=vdda}
C {lab_pin.sym} 1320 40 0 0 {name=l38 lab=dxp}
C {lab_pin.sym} 1360 70 2 1 {name=l39 lab=dxp}
C {lab_pin.sym} 1360 40 2 1 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 160 0 0 {name=Mpmp W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 130 2 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1120 160 0 0 {name=l42 lab=dxp}
C {lab_pin.sym} 1160 190 2 1 {name=l43 lab=qxp}
C {lab_pin.sym} 1160 160 2 1 {name=l44 lab=vdda}
T {one unit, copies half the E- current} 1220 152 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 280 0 0 {name=Mpcp W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 250 2 1 {name=l45 lab=qxp}
C {lab_pin.sym} 1120 280 0 0 {name=l46 lab=pcas}
C {lab_pin.sym} 1160 310 2 1 {name=l47 lab=nxp}
C {lab_pin.sym} 1160 280 2 1 {name=l48 lab=vdda}
T {cascode, holds q at the V_SD of the input} 1220 272 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 420 0 0 {name=Mxcp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 390 2 1 {name=l49 lab=dxp}
C {lab_pin.sym} 1120 420 0 0 {name=l50 lab=casc}
C {lab_pin.sym} 1160 450 2 1 {name=l51 lab=exp}
C {lab_pin.sym} 1160 420 2 1 {name=l52 lab=exp}
T {cascode, E- drain at the lift level} 1220 412 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 540 0 0 {name=Mxp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 510 2 1 {name=l53 lab=exp}
C {lab_pin.sym} 1120 540 0 0 {name=l54 lab=lxn}
C {lab_pin.sym} 1160 570 2 1 {name=l55 lab=xp}
C {lab_pin.sym} 1160 540 2 1 {name=l56 lab=xp}
T {unit E- device, weight I0} 1220 532 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 700 0 0 {name=Mndp W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 670 2 1 {name=l57 lab=nxp}
C {lab_pin.sym} 1120 700 0 0 {name=l58 lab=nxp}
C {lab_pin.sym} 1160 730 2 1 {name=l59 lab=vss}
C {lab_pin.sym} 1160 700 2 1 {name=l60 lab=vss}
T {W=2 L=4, V_GS close to the node voltage} 1220 692 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 820 0 0 {name=Mnm1p W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 790 2 1 {name=l61 lab=xp}
C {lab_pin.sym} 1120 820 0 0 {name=l62 lab=nxp}
C {lab_pin.sym} 1160 850 2 1 {name=l63 lab=vss}
C {lab_pin.sym} 1160 820 2 1 {name=l64 lab=vss}
T {three units pull 1.5 x the E- current} 1220 812 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 820 0 0 {name=Mnm2p W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 790 2 1 {name=l65 lab=xp}
C {lab_pin.sym} 1320 820 0 0 {name=l66 lab=nxp}
C {lab_pin.sym} 1360 850 2 1 {name=l67 lab=vss}
C {lab_pin.sym} 1360 820 2 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 820 0 0 {name=Mnm3p W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 790 2 1 {name=l69 lab=xp}
C {lab_pin.sym} 1520 820 0 0 {name=l70 lab=nxp}
C {lab_pin.sym} 1560 850 2 1 {name=l71 lab=vss}
C {lab_pin.sym} 1560 820 2 1 {name=l72 lab=vss}
T {Self and damping sinks} 1900 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 40 0 0 {name=Msp W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 10 2 1 {name=l73 lab=xp}
C {lab_pin.sym} 1920 40 0 0 {name=l74 lab=half}
C {lab_pin.sym} 1960 70 2 1 {name=l75 lab=vss}
C {lab_pin.sym} 1960 40 2 1 {name=l76 lab=vss}
T {self term I0/2, one unit on the half line} 2020 32 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 200 0 0 {name=Mdp W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 170 2 1 {name=l77 lab=xp}
C {lab_pin.sym} 1920 200 0 0 {name=l78 lab=damp}
C {lab_pin.sym} 1960 230 2 1 {name=l79 lab=vss}
C {lab_pin.sym} 1960 200 2 1 {name=l80 lab=vss}
T {damping, unit part (I0)} 2020 192 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 340 0 0 {name=Mdep W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 310 2 1 {name=l81 lab=xp}
C {lab_pin.sym} 1920 340 0 0 {name=l82 lab=damp}
C {lab_pin.sym} 1960 370 2 1 {name=l83 lab=txp}
C {lab_pin.sym} 1960 340 2 1 {name=l84 lab=txp}
T {switches the partial unit with damp} 2020 332 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 460 0 0 {name=Mdhp W=0.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 430 2 1 {name=l85 lab=txp}
C {lab_pin.sym} 1920 460 0 0 {name=l86 lab=half}
C {lab_pin.sym} 1960 490 2 1 {name=l87 lab=vss}
C {lab_pin.sym} 1960 460 2 1 {name=l88 lab=vss}
T {W=0.8 on the half line, 0.40 I0 at tt (target 0.414)} 2020 452 0 0 0.16 0.16 {}
T {Lift} 2700 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 40 0 0 {name=Mlsp W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 10 2 1 {name=l89 lab=vdda}
C {lab_pin.sym} 2720 40 0 0 {name=l90 lab=pbias_trim}
C {lab_pin.sym} 2760 70 2 1 {name=l91 lab=lxp}
C {lab_pin.sym} 2760 40 2 1 {name=l92 lab=vdda}
T {unit source, I0} 2820 32 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 180 0 0 {name=Mlp W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 150 2 1 {name=l93 lab=lxp}
C {lab_pin.sym} 2720 180 0 0 {name=l94 lab=lxp}
C {lab_pin.sym} 2760 210 2 1 {name=l95 lab=xp}
C {lab_pin.sym} 2760 180 2 1 {name=l96 lab=xp}
T {unit diode, lift = node + V_GS(I0)} 2820 172 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 320 0 0 {name=Mlkp W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 290 2 1 {name=l97 lab=xp}
C {lab_pin.sym} 2720 320 0 0 {name=l98 lab=nbias_trim}
C {lab_pin.sym} 2760 350 2 1 {name=l99 lab=vss}
C {lab_pin.sym} 2760 320 2 1 {name=l100 lab=vss}
T {unit sink returns I0} 2820 312 0 0 0.16 0.16 {}
T {Precharge switch} 2700 480 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 580 0 0 {name=Mprep W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 550 2 1 {name=l101 lab=xp}
C {lab_pin.sym} 2720 580 0 0 {name=l102 lab=pre}
C {lab_pin.sym} 2760 610 2 1 {name=l103 lab=vpre}
C {lab_pin.sym} 2760 580 2 1 {name=l104 lab=vss}
T {long and narrow for low charge injection} 2820 572 0 0 0.16 0.16 {}
T {State node xn} 0 1360 0 0 0.35 0.35 {}
T {Node capacitor} 0 1440 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 1540 0 0 {name=Cn model=cap_mim_m3_1 W=30 L=29.2 MF=22 spiceprefix=X}
C {lab_pin.sym} 60 1510 0 0 {name=l105 lab=xn}
C {lab_pin.sym} 60 1570 0 0 {name=l106 lab=vss}
T {22 x 30x29.2 um, 38.9 pF typ, sets f0} 150 1532 0 0 0.16 0.16 {}
T {E+ input, feedback, injection} 400 1440 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1540 0 0 {name=Minn W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1510 2 1 {name=l107 lab=rail}
C {lab_pin.sym} 420 1540 0 0 {name=l108 lab=lin}
C {lab_pin.sym} 460 1570 2 1 {name=l109 lab=xn}
C {lab_pin.sym} 460 1540 2 1 {name=l110 lab=xn}
T {unit, weight I0, drain on rail} 520 1532 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1660 0 0 {name=Mfbn W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1630 2 1 {name=l111 lab=rail}
C {lab_pin.sym} 420 1660 0 0 {name=l112 lab=lfn}
C {lab_pin.sym} 460 1690 2 1 {name=l113 lab=xn}
C {lab_pin.sym} 460 1660 2 1 {name=l114 lab=xn}
T {unit, weight I0, drain on rail} 520 1652 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1780 0 0 {name=Minjn W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1750 2 1 {name=l115 lab=rail}
C {lab_pin.sym} 420 1780 0 0 {name=l116 lab=inject}
C {lab_pin.sym} 460 1810 2 1 {name=l117 lab=xn}
C {lab_pin.sym} 460 1780 2 1 {name=l118 lab=xn}
T {unit, weight I0 x B} 520 1772 0 0 0.16 0.16 {}
T {rail sits at the lift of a Y node, so V_DS matches the lift diode} 400 1860 0 0 0.16 0.16 {}
T {E- cross term} 1100 1440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1540 0 0 {name=Mpd1n W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 1510 2 1 {name=l119 lab=vdda}
C {lab_pin.sym} 1120 1540 0 0 {name=l120 lab=dxn}
C {lab_pin.sym} 1160 1570 2 1 {name=l121 lab=dxn}
C {lab_pin.sym} 1160 1540 2 1 {name=l122 lab=vdda}
T {mirror input, two units} 1220 1532 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 1540 0 0 {name=Mpd2n W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 1510 2 1 {name=l123 lab=vdda}
C {lab_pin.sym} 1320 1540 0 0 {name=l124 lab=dxn}
C {lab_pin.sym} 1360 1570 2 1 {name=l125 lab=dxn}
C {lab_pin.sym} 1360 1540 2 1 {name=l126 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1660 0 0 {name=Mpmn W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 1630 2 1 {name=l127 lab=vdda}
C {lab_pin.sym} 1120 1660 0 0 {name=l128 lab=dxn}
C {lab_pin.sym} 1160 1690 2 1 {name=l129 lab=qxn}
C {lab_pin.sym} 1160 1660 2 1 {name=l130 lab=vdda}
T {one unit, copies half the E- current} 1220 1652 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1780 0 0 {name=Mpcn W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 1750 2 1 {name=l131 lab=qxn}
C {lab_pin.sym} 1120 1780 0 0 {name=l132 lab=pcas}
C {lab_pin.sym} 1160 1810 2 1 {name=l133 lab=nxn}
C {lab_pin.sym} 1160 1780 2 1 {name=l134 lab=vdda}
T {cascode, holds q at the V_SD of the input} 1220 1772 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1920 0 0 {name=Mxcn W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1890 2 1 {name=l135 lab=dxn}
C {lab_pin.sym} 1120 1920 0 0 {name=l136 lab=casc}
C {lab_pin.sym} 1160 1950 2 1 {name=l137 lab=exn}
C {lab_pin.sym} 1160 1920 2 1 {name=l138 lab=exn}
T {cascode, E- drain at the lift level} 1220 1912 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2040 0 0 {name=Mxn W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2010 2 1 {name=l139 lab=exn}
C {lab_pin.sym} 1120 2040 0 0 {name=l140 lab=lxp}
C {lab_pin.sym} 1160 2070 2 1 {name=l141 lab=xn}
C {lab_pin.sym} 1160 2040 2 1 {name=l142 lab=xn}
T {unit E- device, weight I0} 1220 2032 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2200 0 0 {name=Mndn W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2170 2 1 {name=l143 lab=nxn}
C {lab_pin.sym} 1120 2200 0 0 {name=l144 lab=nxn}
C {lab_pin.sym} 1160 2230 2 1 {name=l145 lab=vss}
C {lab_pin.sym} 1160 2200 2 1 {name=l146 lab=vss}
T {W=2 L=4, V_GS close to the node voltage} 1220 2192 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2320 0 0 {name=Mnm1n W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2290 2 1 {name=l147 lab=xn}
C {lab_pin.sym} 1120 2320 0 0 {name=l148 lab=nxn}
C {lab_pin.sym} 1160 2350 2 1 {name=l149 lab=vss}
C {lab_pin.sym} 1160 2320 2 1 {name=l150 lab=vss}
T {three units pull 1.5 x the E- current} 1220 2312 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2320 0 0 {name=Mnm2n W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2290 2 1 {name=l151 lab=xn}
C {lab_pin.sym} 1320 2320 0 0 {name=l152 lab=nxn}
C {lab_pin.sym} 1360 2350 2 1 {name=l153 lab=vss}
C {lab_pin.sym} 1360 2320 2 1 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 2320 0 0 {name=Mnm3n W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 2290 2 1 {name=l155 lab=xn}
C {lab_pin.sym} 1520 2320 0 0 {name=l156 lab=nxn}
C {lab_pin.sym} 1560 2350 2 1 {name=l157 lab=vss}
C {lab_pin.sym} 1560 2320 2 1 {name=l158 lab=vss}
T {Self and damping sinks} 1900 1440 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1540 0 0 {name=Msn W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 1510 2 1 {name=l159 lab=xn}
C {lab_pin.sym} 1920 1540 0 0 {name=l160 lab=half}
C {lab_pin.sym} 1960 1570 2 1 {name=l161 lab=vss}
C {lab_pin.sym} 1960 1540 2 1 {name=l162 lab=vss}
T {self term I0/2, one unit on the half line} 2020 1532 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1700 0 0 {name=Mdn W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 1670 2 1 {name=l163 lab=xn}
C {lab_pin.sym} 1920 1700 0 0 {name=l164 lab=damp}
C {lab_pin.sym} 1960 1730 2 1 {name=l165 lab=vss}
C {lab_pin.sym} 1960 1700 2 1 {name=l166 lab=vss}
T {damping, unit part (I0)} 2020 1692 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1840 0 0 {name=Mden W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 1810 2 1 {name=l167 lab=xn}
C {lab_pin.sym} 1920 1840 0 0 {name=l168 lab=damp}
C {lab_pin.sym} 1960 1870 2 1 {name=l169 lab=txn}
C {lab_pin.sym} 1960 1840 2 1 {name=l170 lab=txn}
T {switches the partial unit with damp} 2020 1832 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1960 0 0 {name=Mdhn W=0.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 1930 2 1 {name=l171 lab=txn}
C {lab_pin.sym} 1920 1960 0 0 {name=l172 lab=half}
C {lab_pin.sym} 1960 1990 2 1 {name=l173 lab=vss}
C {lab_pin.sym} 1960 1960 2 1 {name=l174 lab=vss}
T {W=0.8 on the half line, 0.40 I0 at tt (target 0.414)} 2020 1952 0 0 0.16 0.16 {}
T {Lift} 2700 1440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 1540 0 0 {name=Mlsn W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 1510 2 1 {name=l175 lab=vdda}
C {lab_pin.sym} 2720 1540 0 0 {name=l176 lab=pbias_trim}
C {lab_pin.sym} 2760 1570 2 1 {name=l177 lab=lxn}
C {lab_pin.sym} 2760 1540 2 1 {name=l178 lab=vdda}
T {unit source, I0} 2820 1532 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 1680 0 0 {name=Mln W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 1650 2 1 {name=l179 lab=lxn}
C {lab_pin.sym} 2720 1680 0 0 {name=l180 lab=lxn}
C {lab_pin.sym} 2760 1710 2 1 {name=l181 lab=xn}
C {lab_pin.sym} 2760 1680 2 1 {name=l182 lab=xn}
T {unit diode, lift = node + V_GS(I0)} 2820 1672 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 1820 0 0 {name=Mlkn W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 1790 2 1 {name=l183 lab=xn}
C {lab_pin.sym} 2720 1820 0 0 {name=l184 lab=nbias_trim}
C {lab_pin.sym} 2760 1850 2 1 {name=l185 lab=vss}
C {lab_pin.sym} 2760 1820 2 1 {name=l186 lab=vss}
T {unit sink returns I0} 2820 1812 0 0 0.16 0.16 {}
T {Precharge switch} 2700 1980 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 2080 0 0 {name=Mpren W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 2050 2 1 {name=l187 lab=xn}
C {lab_pin.sym} 2720 2080 0 0 {name=l188 lab=pre}
C {lab_pin.sym} 2760 2110 2 1 {name=l189 lab=vpre}
C {lab_pin.sym} 2760 2080 2 1 {name=l190 lab=vss}
T {long and narrow for low charge injection} 2820 2072 0 0 0.16 0.16 {}
T {Half line, I0/2 per unit} 0 2940 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 3040 0 0 {name=Mhs W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 3010 2 1 {name=l191 lab=vdda}
C {lab_pin.sym} 20 3040 0 0 {name=l192 lab=pbias_trim}
C {lab_pin.sym} 60 3070 2 1 {name=l193 lab=half}
C {lab_pin.sym} 60 3040 2 1 {name=l194 lab=vdda}
T {unit source, I0} 120 3032 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 3180 0 0 {name=Mh1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 3150 2 1 {name=l195 lab=half}
C {lab_pin.sym} 20 3180 0 0 {name=l196 lab=half}
C {lab_pin.sym} 60 3210 2 1 {name=l197 lab=vss}
C {lab_pin.sym} 60 3180 2 1 {name=l198 lab=vss}
T {two unit diodes share I0} 120 3172 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 3180 0 0 {name=Mh2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 3150 2 1 {name=l199 lab=half}
C {lab_pin.sym} 220 3180 0 0 {name=l200 lab=half}
C {lab_pin.sym} 260 3210 2 1 {name=l201 lab=vss}
C {lab_pin.sym} 260 3180 2 1 {name=l202 lab=vss}
T {PMOS cascode bias} 1100 2940 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 3040 0 0 {name=Mb1a W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 3010 2 1 {name=l203 lab=vdda}
C {lab_pin.sym} 1120 3040 0 0 {name=l204 lab=pmid}
C {lab_pin.sym} 1160 3070 2 1 {name=l205 lab=pmid}
C {lab_pin.sym} 1160 3040 2 1 {name=l206 lab=vdda}
T {two units at the density of the mirror} 1220 3032 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 3160 0 0 {name=Mb1b W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 3130 2 1 {name=l207 lab=pmid}
C {lab_pin.sym} 1120 3160 0 0 {name=l208 lab=pcas}
C {lab_pin.sym} 1160 3190 2 1 {name=l209 lab=pcas}
C {lab_pin.sym} 1160 3160 2 1 {name=l210 lab=vdda}
T {second V_SG sets pcas} 1220 3152 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 3040 0 0 {name=Mb2a W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 3010 2 1 {name=l211 lab=vdda}
C {lab_pin.sym} 1320 3040 0 0 {name=l212 lab=pmid}
C {lab_pin.sym} 1360 3070 2 1 {name=l213 lab=pmid}
C {lab_pin.sym} 1360 3040 2 1 {name=l214 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 3160 0 0 {name=Mb2b W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 3130 2 1 {name=l215 lab=pmid}
C {lab_pin.sym} 1320 3160 0 0 {name=l216 lab=pcas}
C {lab_pin.sym} 1360 3190 2 1 {name=l217 lab=pcas}
C {lab_pin.sym} 1360 3160 2 1 {name=l218 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3300 0 0 {name=Mbk W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 3270 2 1 {name=l219 lab=pcas}
C {lab_pin.sym} 1120 3300 0 0 {name=l220 lab=nbias_trim}
C {lab_pin.sym} 1160 3330 2 1 {name=l221 lab=vss}
C {lab_pin.sym} 1160 3300 2 1 {name=l222 lab=vss}
T {unit sink, I0} 1220 3292 0 0 0.16 0.16 {}
