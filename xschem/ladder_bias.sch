v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder_bias.sch  trim line of the ladder at 2/3 I0} -40 -260 0 0 0.6 0.6 {}
T {Ports} -400 -180 0 0 0.35 0.35 {}
C {iopin.sym} -340 -120 0 0 {name=p1 lab=vdda}
C {iopin.sym} -340 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -40 0 0 {name=p3 lab=en}
C {ipin.sym} -340 0 0 0 {name=p4 lab=fast}
C {ipin.sym} -340 40 0 0 {name=p5 lab=pbias_trim}
C {opin.sym} -340 80 0 0 {name=p6 lab=pbias_ladder}
C {opin.sym} -340 120 0 0 {name=p7 lab=nbias_ladder}
T {Input units, 2 on pbias_trim and 3 more while fast is high, for each of the two n lines} 200 -180 0 0 0.4 0.4 {}
T {With the doubling of pbias_trim, fast raises each line from 2 to 10 I0, five times its rest value.} 200 -150 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -40 0 0 {name=MI1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -70 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 260 -10 0 0 {name=l2 lab=ncas}
C {lab_pin.sym} 220 -40 0 0 {name=l3 lab=pbias_trim}
C {lab_pin.sym} 260 -40 0 0 {name=l4 lab=vdda}
T {unit source of the n line, I0} 320 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -40 0 0 {name=MI2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -70 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} 580 -10 0 0 {name=l6 lab=ncas}
C {lab_pin.sym} 540 -40 0 0 {name=l7 lab=pbias_trim}
C {lab_pin.sym} 580 -40 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 880 -40 0 0 {name=MF1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -70 0 0 {name=l9 lab=fs}
C {lab_pin.sym} 900 -10 0 0 {name=l10 lab=ncas}
C {lab_pin.sym} 860 -40 0 0 {name=l11 lab=pbias_trim}
C {lab_pin.sym} 900 -40 0 0 {name=l12 lab=vdda}
T {fast unit} 960 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -40 0 0 {name=MF2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l13 lab=fs}
C {lab_pin.sym} 1220 -10 0 0 {name=l14 lab=ncas}
C {lab_pin.sym} 1180 -40 0 0 {name=l15 lab=pbias_trim}
C {lab_pin.sym} 1220 -40 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -40 0 0 {name=MF3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -70 0 0 {name=l17 lab=fs}
C {lab_pin.sym} 1540 -10 0 0 {name=l18 lab=ncas}
C {lab_pin.sym} 1500 -40 0 0 {name=l19 lab=pbias_trim}
C {lab_pin.sym} 1540 -40 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 240 360 0 0 {name=MIm1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 330 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 260 390 0 0 {name=l22 lab=ncasm}
C {lab_pin.sym} 220 360 0 0 {name=l23 lab=pbias_trim}
C {lab_pin.sym} 260 360 0 0 {name=l24 lab=vdda}
T {unit source of the master, I0} 320 352 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=MIm2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 330 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 580 390 0 0 {name=l26 lab=ncasm}
C {lab_pin.sym} 540 360 0 0 {name=l27 lab=pbias_trim}
C {lab_pin.sym} 580 360 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 880 360 0 0 {name=MFm1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 330 0 0 {name=l29 lab=fs}
C {lab_pin.sym} 900 390 0 0 {name=l30 lab=ncasm}
C {lab_pin.sym} 860 360 0 0 {name=l31 lab=pbias_trim}
C {lab_pin.sym} 900 360 0 0 {name=l32 lab=vdda}
T {fast unit} 960 352 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 360 0 0 {name=MFm2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l33 lab=fs}
C {lab_pin.sym} 1220 390 0 0 {name=l34 lab=ncasm}
C {lab_pin.sym} 1180 360 0 0 {name=l35 lab=pbias_trim}
C {lab_pin.sym} 1220 360 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1520 360 0 0 {name=MFm3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 330 0 0 {name=l37 lab=fs}
C {lab_pin.sym} 1540 390 0 0 {name=l38 lab=ncasm}
C {lab_pin.sym} 1500 360 0 0 {name=l39 lab=pbias_trim}
C {lab_pin.sym} 1540 360 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 240 120 0 0 {name=MSF W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 90 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 260 150 0 0 {name=l42 lab=fs}
C {lab_pin.sym} 220 120 0 0 {name=l43 lab=fastb}
C {lab_pin.sym} 260 120 0 0 {name=l44 lab=vdda}
T {switch at the sources of every fast unit, W/L 8, under 0.1 mV at 120 nA} 320 112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 120 0 0 {name=MFIP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 90 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 900 150 0 0 {name=l46 lab=fastb}
C {lab_pin.sym} 860 120 0 0 {name=l47 lab=fast}
C {lab_pin.sym} 900 120 0 0 {name=l48 lab=vdda}
T {fast inverter} 960 112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 240 0 0 {name=MFIN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 210 2 1 {name=l49 lab=fastb}
C {lab_pin.sym} 900 270 2 1 {name=l50 lab=vss}
C {lab_pin.sym} 860 240 0 0 {name=l51 lab=fast}
C {lab_pin.sym} 900 240 2 1 {name=l52 lab=vss}
T {n line and master, 3 unit diodes at 2/3 I0 each under LVT cascode diodes} 200 760 0 0 0.4 0.4 {}
T {The master carries only the gates of the p line sources, so the p line follows pbias_trim about as fast as the loaded n line does.} 200 790 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 880 0 0 {name=MNC1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 850 2 1 {name=l53 lab=ncas}
C {lab_pin.sym} 260 910 2 1 {name=l54 lab=nbias_ladder}
C {lab_pin.sym} 220 880 0 0 {name=l55 lab=ncas}
C {lab_pin.sym} 260 880 2 1 {name=l56 lab=vss}
T {LVT cascode diode, one V_GS above the line} 320 872 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1000 0 0 {name=MN1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 970 2 1 {name=l57 lab=nbias_ladder}
C {lab_pin.sym} 260 1030 2 1 {name=l58 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l59 lab=nbias_ladder}
C {lab_pin.sym} 260 1000 2 1 {name=l60 lab=vss}
T {unit sink as diode} 320 992 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 880 0 0 {name=MNC2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 850 2 1 {name=l61 lab=ncas}
C {lab_pin.sym} 580 910 2 1 {name=l62 lab=nbias_ladder}
C {lab_pin.sym} 540 880 0 0 {name=l63 lab=ncas}
C {lab_pin.sym} 580 880 2 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 1000 0 0 {name=MN2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 970 2 1 {name=l65 lab=nbias_ladder}
C {lab_pin.sym} 580 1030 2 1 {name=l66 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l67 lab=nbias_ladder}
C {lab_pin.sym} 580 1000 2 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 880 0 0 {name=MNC3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 850 2 1 {name=l69 lab=ncas}
C {lab_pin.sym} 900 910 2 1 {name=l70 lab=nbias_ladder}
C {lab_pin.sym} 860 880 0 0 {name=l71 lab=ncas}
C {lab_pin.sym} 900 880 2 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1000 0 0 {name=MN3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 970 2 1 {name=l73 lab=nbias_ladder}
C {lab_pin.sym} 900 1030 2 1 {name=l74 lab=vss}
C {lab_pin.sym} 860 1000 0 0 {name=l75 lab=nbias_ladder}
C {lab_pin.sym} 900 1000 2 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 880 0 0 {name=MNCm1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 850 2 1 {name=l77 lab=ncasm}
C {lab_pin.sym} 1300 910 2 1 {name=l78 lab=nmaster}
C {lab_pin.sym} 1260 880 0 0 {name=l79 lab=ncasm}
C {lab_pin.sym} 1300 880 2 1 {name=l80 lab=vss}
T {master cascode diode} 1360 872 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1000 0 0 {name=MNm1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 970 2 1 {name=l81 lab=nmaster}
C {lab_pin.sym} 1300 1030 2 1 {name=l82 lab=vss}
C {lab_pin.sym} 1260 1000 0 0 {name=l83 lab=nmaster}
C {lab_pin.sym} 1300 1000 2 1 {name=l84 lab=vss}
T {master unit diode} 1360 992 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 880 0 0 {name=MNCm2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 850 2 1 {name=l85 lab=ncasm}
C {lab_pin.sym} 1620 910 2 1 {name=l86 lab=nmaster}
C {lab_pin.sym} 1580 880 0 0 {name=l87 lab=ncasm}
C {lab_pin.sym} 1620 880 2 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MNm2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 2 1 {name=l89 lab=nmaster}
C {lab_pin.sym} 1620 1030 2 1 {name=l90 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l91 lab=nmaster}
C {lab_pin.sym} 1620 1000 2 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 880 0 0 {name=MNCm3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 850 2 1 {name=l93 lab=ncasm}
C {lab_pin.sym} 1940 910 2 1 {name=l94 lab=nmaster}
C {lab_pin.sym} 1900 880 0 0 {name=l95 lab=ncasm}
C {lab_pin.sym} 1940 880 2 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=MNm3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 970 2 1 {name=l97 lab=nmaster}
C {lab_pin.sym} 1940 1030 2 1 {name=l98 lab=vss}
C {lab_pin.sym} 1900 1000 0 0 {name=l99 lab=nmaster}
C {lab_pin.sym} 1940 1000 2 1 {name=l100 lab=vss}
T {p line, 2 units of the master into 2 unit diodes} 200 1120 0 0 0.4 0.4 {}
T {The cascodes hold each unit drain at the diode voltage of the master, so the p line equals the n line at every corner.} 200 1150 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1260 0 0 {name=MD1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1230 0 0 {name=l101 lab=vdda}
C {lab_pin.sym} 260 1290 0 0 {name=l102 lab=pbias_ladder}
C {lab_pin.sym} 220 1260 0 0 {name=l103 lab=pbias_ladder}
C {lab_pin.sym} 260 1260 0 0 {name=l104 lab=vdda}
T {unit source as diode} 320 1252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 1380 0 0 {name=MPC1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1350 2 1 {name=l105 lab=pbias_ladder}
C {lab_pin.sym} 260 1410 2 1 {name=l106 lab=pd1}
C {lab_pin.sym} 220 1380 0 0 {name=l107 lab=ncasm}
C {lab_pin.sym} 260 1380 2 1 {name=l108 lab=vss}
T {LVT cascode, as the n line diodes} 320 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1500 0 0 {name=MP1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1470 2 1 {name=l109 lab=pd1}
C {lab_pin.sym} 260 1530 2 1 {name=l110 lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l111 lab=nmaster}
C {lab_pin.sym} 260 1500 2 1 {name=l112 lab=vss}
T {unit sink, 2/3 I0} 320 1492 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1260 0 0 {name=MD2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1230 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 900 1290 0 0 {name=l114 lab=pbias_ladder}
C {lab_pin.sym} 860 1260 0 0 {name=l115 lab=pbias_ladder}
C {lab_pin.sym} 900 1260 0 0 {name=l116 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1380 0 0 {name=MPC2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1350 2 1 {name=l117 lab=pbias_ladder}
C {lab_pin.sym} 900 1410 2 1 {name=l118 lab=pd2}
C {lab_pin.sym} 860 1380 0 0 {name=l119 lab=ncasm}
C {lab_pin.sym} 900 1380 2 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1500 0 0 {name=MP2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1470 2 1 {name=l121 lab=pd2}
C {lab_pin.sym} 900 1530 2 1 {name=l122 lab=vss}
C {lab_pin.sym} 860 1500 0 0 {name=l123 lab=nmaster}
C {lab_pin.sym} 900 1500 2 1 {name=l124 lab=vss}
T {Enable} 200 1620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1740 0 0 {name=MIP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1710 0 0 {name=l125 lab=vdda}
C {lab_pin.sym} 260 1770 0 0 {name=l126 lab=enb}
C {lab_pin.sym} 220 1740 0 0 {name=l127 lab=en}
C {lab_pin.sym} 260 1740 0 0 {name=l128 lab=vdda}
T {enable inverter} 320 1732 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1860 0 0 {name=MIN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1830 2 1 {name=l129 lab=enb}
C {lab_pin.sym} 260 1890 2 1 {name=l130 lab=vss}
C {lab_pin.sym} 220 1860 0 0 {name=l131 lab=en}
C {lab_pin.sym} 260 1860 2 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1740 0 0 {name=MON W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1710 2 1 {name=l133 lab=nbias_ladder}
C {lab_pin.sym} 900 1770 2 1 {name=l134 lab=vss}
C {lab_pin.sym} 860 1740 0 0 {name=l135 lab=enb}
C {lab_pin.sym} 900 1740 2 1 {name=l136 lab=vss}
T {off: line to VSS} 960 1732 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1860 0 0 {name=MONC W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1830 2 1 {name=l137 lab=ncas}
C {lab_pin.sym} 900 1890 2 1 {name=l138 lab=vss}
C {lab_pin.sym} 860 1860 0 0 {name=l139 lab=enb}
C {lab_pin.sym} 900 1860 2 1 {name=l140 lab=vss}
T {off: cascode gates to VSS} 960 1852 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1740 0 0 {name=MONm W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1710 2 1 {name=l141 lab=nmaster}
C {lab_pin.sym} 1220 1770 2 1 {name=l142 lab=vss}
C {lab_pin.sym} 1180 1740 0 0 {name=l143 lab=enb}
C {lab_pin.sym} 1220 1740 2 1 {name=l144 lab=vss}
T {off: master to VSS} 1280 1732 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1860 0 0 {name=MONCm W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1830 2 1 {name=l145 lab=ncasm}
C {lab_pin.sym} 1220 1890 2 1 {name=l146 lab=vss}
C {lab_pin.sym} 1180 1860 0 0 {name=l147 lab=enb}
C {lab_pin.sym} 1220 1860 2 1 {name=l148 lab=vss}
T {off: master cascode gates to VSS} 1280 1852 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1740 0 0 {name=MOP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1710 0 0 {name=l149 lab=vdda}
C {lab_pin.sym} 1540 1770 0 0 {name=l150 lab=pbias_ladder}
C {lab_pin.sym} 1500 1740 0 0 {name=l151 lab=en}
C {lab_pin.sym} 1540 1740 0 0 {name=l152 lab=vdda}
T {off: line to VDDA} 1600 1732 0 0 0.2 0.2 {}
T {Slew kickers, off once a line passes a third to a half of its current} 200 1980 0 0 0.4 0.4 {}
T {As in bias_mirror, a series replica of each line is compared with a smaller current, and the kicker slews the line while the replica is short.} 200 2010 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 2120 0 0 {name=MLn1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2090 0 0 {name=l153 lab=vdda}
C {lab_pin.sym} 260 2150 0 0 {name=l154 lab=qn1}
C {lab_pin.sym} 220 2120 0 0 {name=l155 lab=pbias_trim}
C {lab_pin.sym} 260 2120 0 0 {name=l156 lab=vdda}
T {4 units in series: I0/4} 320 2112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2120 0 0 {name=MLn2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2090 0 0 {name=l157 lab=qn1}
C {lab_pin.sym} 580 2150 0 0 {name=l158 lab=qn2}
C {lab_pin.sym} 540 2120 0 0 {name=l159 lab=pbias_trim}
C {lab_pin.sym} 580 2120 0 0 {name=l160 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 880 2120 0 0 {name=MLn3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2090 0 0 {name=l161 lab=qn2}
C {lab_pin.sym} 900 2150 0 0 {name=l162 lab=qn3}
C {lab_pin.sym} 860 2120 0 0 {name=l163 lab=pbias_trim}
C {lab_pin.sym} 900 2120 0 0 {name=l164 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2120 0 0 {name=MLn4 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2090 0 0 {name=l165 lab=qn3}
C {lab_pin.sym} 1220 2150 0 0 {name=l166 lab=cnl}
C {lab_pin.sym} 1180 2120 0 0 {name=l167 lab=pbias_trim}
C {lab_pin.sym} 1220 2120 0 0 {name=l168 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 240 2260 0 0 {name=MRn W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2230 2 1 {name=l169 lab=cnl}
C {lab_pin.sym} 260 2290 2 1 {name=l170 lab=vss}
C {lab_pin.sym} 220 2260 0 0 {name=l171 lab=nbias_ladder}
C {lab_pin.sym} 260 2260 2 1 {name=l172 lab=vss}
T {one unit of the n line: 2/3 I0} 320 2252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2260 0 0 {name=MKn W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 2230 2 1 {name=l173 lab=knl}
C {lab_pin.sym} 1540 2290 2 1 {name=l174 lab=nbias_ladder}
C {lab_pin.sym} 1500 2260 0 0 {name=l175 lab=cnl}
C {lab_pin.sym} 1540 2260 2 1 {name=l176 lab=vss}
T {follower kicker, pulls the line up} 1600 2252 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2120 0 0 {name=MKnE W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 2090 0 0 {name=l177 lab=vdda}
C {lab_pin.sym} 1540 2150 0 0 {name=l178 lab=knl}
C {lab_pin.sym} 1500 2120 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 1540 2120 0 0 {name=l180 lab=vdda}
T {cut while off} 1600 2112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2120 0 0 {name=MKnR W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2090 0 0 {name=l181 lab=vdda}
C {lab_pin.sym} 1860 2150 0 0 {name=l182 lab=cnl}
C {lab_pin.sym} 1820 2120 0 0 {name=l183 lab=en}
C {lab_pin.sym} 1860 2120 0 0 {name=l184 lab=vdda}
T {armed high while off} 1920 2112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 2420 0 0 {name=MLp1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2390 0 0 {name=l185 lab=vdda}
C {lab_pin.sym} 260 2450 0 0 {name=l186 lab=qp1}
C {lab_pin.sym} 220 2420 0 0 {name=l187 lab=pbias_ladder}
C {lab_pin.sym} 260 2420 0 0 {name=l188 lab=vdda}
T {2 units in series: I0/3} 320 2412 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2420 0 0 {name=MLp2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2390 0 0 {name=l189 lab=qp1}
C {lab_pin.sym} 580 2450 0 0 {name=l190 lab=cpl}
C {lab_pin.sym} 540 2420 0 0 {name=l191 lab=pbias_ladder}
C {lab_pin.sym} 580 2420 0 0 {name=l192 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 240 2560 0 0 {name=MRp1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2530 2 1 {name=l193 lab=cpl}
C {lab_pin.sym} 260 2590 2 1 {name=l194 lab=sp1}
C {lab_pin.sym} 220 2560 0 0 {name=l195 lab=nbias_ladder}
C {lab_pin.sym} 260 2560 2 1 {name=l196 lab=vss}
T {4 units of the n line in series: I0/6} 320 2552 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2560 0 0 {name=MRp2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2530 2 1 {name=l197 lab=sp1}
C {lab_pin.sym} 580 2590 2 1 {name=l198 lab=sp2}
C {lab_pin.sym} 540 2560 0 0 {name=l199 lab=nbias_ladder}
C {lab_pin.sym} 580 2560 2 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2560 0 0 {name=MRp3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2530 2 1 {name=l201 lab=sp2}
C {lab_pin.sym} 900 2590 2 1 {name=l202 lab=sp3}
C {lab_pin.sym} 860 2560 0 0 {name=l203 lab=nbias_ladder}
C {lab_pin.sym} 900 2560 2 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2560 0 0 {name=MRp4 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2530 2 1 {name=l205 lab=sp3}
C {lab_pin.sym} 1220 2590 2 1 {name=l206 lab=vss}
C {lab_pin.sym} 1180 2560 0 0 {name=l207 lab=nbias_ladder}
C {lab_pin.sym} 1220 2560 2 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 2420 0 0 {name=MKp W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 2390 0 0 {name=l209 lab=pbias_ladder}
C {lab_pin.sym} 1540 2450 0 0 {name=l210 lab=kpl}
C {lab_pin.sym} 1500 2420 0 0 {name=l211 lab=cpl}
C {lab_pin.sym} 1540 2420 0 0 {name=l212 lab=vdda}
T {low-VT follower kicker, W/L 1} 1600 2412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2560 0 0 {name=MKpE W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 2530 2 1 {name=l213 lab=kpl}
C {lab_pin.sym} 1540 2590 2 1 {name=l214 lab=vss}
C {lab_pin.sym} 1500 2560 0 0 {name=l215 lab=en}
C {lab_pin.sym} 1540 2560 2 1 {name=l216 lab=vss}
T {cut while off} 1600 2552 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2560 0 0 {name=MKpR W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2530 2 1 {name=l217 lab=cpl}
C {lab_pin.sym} 1860 2590 2 1 {name=l218 lab=vss}
C {lab_pin.sym} 1820 2560 0 0 {name=l219 lab=enb}
C {lab_pin.sym} 1860 2560 2 1 {name=l220 lab=vss}
T {armed low while off} 1920 2552 0 0 0.2 0.2 {}
T {Estimated wire loads} 2400 -180 0 0 0.4 0.4 {}
C {capa.sym} 2440 -60 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2440 -90 0 0 {name=l221 lab=nbias_ladder}
C {lab_pin.sym} 2440 -30 0 0 {name=l222 lab=vss}
C {capa.sym} 2560 -60 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2560 -90 0 0 {name=l223 lab=pbias_ladder}
C {lab_pin.sym} 2560 -30 0 0 {name=l224 lab=vss}
C {capa.sym} 2680 -60 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2680 -90 0 0 {name=l225 lab=ncas}
C {lab_pin.sym} 2680 -30 0 0 {name=l226 lab=vss}
C {capa.sym} 2800 -60 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 -90 0 0 {name=l227 lab=nmaster}
C {lab_pin.sym} 2800 -30 0 0 {name=l228 lab=vss}
