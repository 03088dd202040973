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
T {Input units, 2 on pbias_trim and 3 more while fast is high} 200 -180 0 0 0.4 0.4 {}
T {With the doubling of pbias_trim, fast raises the line from 2 to 10 I0, five times its rest value.} 200 -150 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -40 0 0 {name=MI1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -70 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 260 -10 0 0 {name=l2 lab=ncas}
C {lab_pin.sym} 220 -40 0 0 {name=l3 lab=pbias_trim}
C {lab_pin.sym} 260 -40 0 0 {name=l4 lab=vdda}
T {unit source, I0} 320 -48 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 240 120 0 0 {name=MSF W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 90 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 260 150 0 0 {name=l22 lab=fs}
C {lab_pin.sym} 220 120 0 0 {name=l23 lab=fastb}
C {lab_pin.sym} 260 120 0 0 {name=l24 lab=vdda}
T {switch at the sources, so the units keep their drains on ncas} 320 112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 120 0 0 {name=MFIP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 90 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 900 150 0 0 {name=l26 lab=fastb}
C {lab_pin.sym} 860 120 0 0 {name=l27 lab=fast}
C {lab_pin.sym} 900 120 0 0 {name=l28 lab=vdda}
T {fast inverter} 960 112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 240 0 0 {name=MFIN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 210 2 1 {name=l29 lab=fastb}
C {lab_pin.sym} 900 270 2 1 {name=l30 lab=vss}
C {lab_pin.sym} 860 240 0 0 {name=l31 lab=fast}
C {lab_pin.sym} 900 240 2 1 {name=l32 lab=vss}
T {n line, 3 unit diodes at 2/3 I0 each under LVT cascode diodes} 200 360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 480 0 0 {name=MNC1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 450 2 1 {name=l33 lab=ncas}
C {lab_pin.sym} 260 510 2 1 {name=l34 lab=nbias_ladder}
C {lab_pin.sym} 220 480 0 0 {name=l35 lab=ncas}
C {lab_pin.sym} 260 480 2 1 {name=l36 lab=vss}
T {LVT cascode diode, one V_GS above the line} 320 472 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=MN1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 570 2 1 {name=l37 lab=nbias_ladder}
C {lab_pin.sym} 260 630 2 1 {name=l38 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l39 lab=nbias_ladder}
C {lab_pin.sym} 260 600 2 1 {name=l40 lab=vss}
T {unit sink as diode} 320 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 480 0 0 {name=MNC2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 450 2 1 {name=l41 lab=ncas}
C {lab_pin.sym} 580 510 2 1 {name=l42 lab=nbias_ladder}
C {lab_pin.sym} 540 480 0 0 {name=l43 lab=ncas}
C {lab_pin.sym} 580 480 2 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=MN2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 570 2 1 {name=l45 lab=nbias_ladder}
C {lab_pin.sym} 580 630 2 1 {name=l46 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l47 lab=nbias_ladder}
C {lab_pin.sym} 580 600 2 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 480 0 0 {name=MNC3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 450 2 1 {name=l49 lab=ncas}
C {lab_pin.sym} 900 510 2 1 {name=l50 lab=nbias_ladder}
C {lab_pin.sym} 860 480 0 0 {name=l51 lab=ncas}
C {lab_pin.sym} 900 480 2 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 600 0 0 {name=MN3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 570 2 1 {name=l53 lab=nbias_ladder}
C {lab_pin.sym} 900 630 2 1 {name=l54 lab=vss}
C {lab_pin.sym} 860 600 0 0 {name=l55 lab=nbias_ladder}
C {lab_pin.sym} 900 600 2 1 {name=l56 lab=vss}
T {p line, 2 units of the n line into 2 unit diodes} 200 720 0 0 0.4 0.4 {}
T {The cascodes hold each unit drain at the diode voltage of the n line, so the p line equals the n line at every corner.} 200 750 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 860 0 0 {name=MD1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 830 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 260 890 0 0 {name=l58 lab=pbias_ladder}
C {lab_pin.sym} 220 860 0 0 {name=l59 lab=pbias_ladder}
C {lab_pin.sym} 260 860 0 0 {name=l60 lab=vdda}
T {unit source as diode} 320 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 980 0 0 {name=MPC1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 950 2 1 {name=l61 lab=pbias_ladder}
C {lab_pin.sym} 260 1010 2 1 {name=l62 lab=pd1}
C {lab_pin.sym} 220 980 0 0 {name=l63 lab=ncas}
C {lab_pin.sym} 260 980 2 1 {name=l64 lab=vss}
T {LVT cascode, as the n line diodes} 320 972 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1100 0 0 {name=MP1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1070 2 1 {name=l65 lab=pd1}
C {lab_pin.sym} 260 1130 2 1 {name=l66 lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l67 lab=nbias_ladder}
C {lab_pin.sym} 260 1100 2 1 {name=l68 lab=vss}
T {unit sink, 2/3 I0} 320 1092 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 860 0 0 {name=MD2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 830 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 900 890 0 0 {name=l70 lab=pbias_ladder}
C {lab_pin.sym} 860 860 0 0 {name=l71 lab=pbias_ladder}
C {lab_pin.sym} 900 860 0 0 {name=l72 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 980 0 0 {name=MPC2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 950 2 1 {name=l73 lab=pbias_ladder}
C {lab_pin.sym} 900 1010 2 1 {name=l74 lab=pd2}
C {lab_pin.sym} 860 980 0 0 {name=l75 lab=ncas}
C {lab_pin.sym} 900 980 2 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1100 0 0 {name=MP2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1070 2 1 {name=l77 lab=pd2}
C {lab_pin.sym} 900 1130 2 1 {name=l78 lab=vss}
C {lab_pin.sym} 860 1100 0 0 {name=l79 lab=nbias_ladder}
C {lab_pin.sym} 900 1100 2 1 {name=l80 lab=vss}
T {Enable} 200 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1340 0 0 {name=MIP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1310 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 260 1370 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 220 1340 0 0 {name=l83 lab=en}
C {lab_pin.sym} 260 1340 0 0 {name=l84 lab=vdda}
T {enable inverter} 320 1332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1460 0 0 {name=MIN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1430 2 1 {name=l85 lab=enb}
C {lab_pin.sym} 260 1490 2 1 {name=l86 lab=vss}
C {lab_pin.sym} 220 1460 0 0 {name=l87 lab=en}
C {lab_pin.sym} 260 1460 2 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1340 0 0 {name=MON W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1310 2 1 {name=l89 lab=nbias_ladder}
C {lab_pin.sym} 900 1370 2 1 {name=l90 lab=vss}
C {lab_pin.sym} 860 1340 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 900 1340 2 1 {name=l92 lab=vss}
T {off: line to VSS} 960 1332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1460 0 0 {name=MONC W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1430 2 1 {name=l93 lab=ncas}
C {lab_pin.sym} 900 1490 2 1 {name=l94 lab=vss}
C {lab_pin.sym} 860 1460 0 0 {name=l95 lab=enb}
C {lab_pin.sym} 900 1460 2 1 {name=l96 lab=vss}
T {off: cascode gates to VSS} 960 1452 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1340 0 0 {name=MOP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1310 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 1540 1370 0 0 {name=l98 lab=pbias_ladder}
C {lab_pin.sym} 1500 1340 0 0 {name=l99 lab=en}
C {lab_pin.sym} 1540 1340 0 0 {name=l100 lab=vdda}
T {off: line to VDDA} 1600 1332 0 0 0.2 0.2 {}
T {Slew kickers, off once a line passes a third to a half of its current} 200 1580 0 0 0.4 0.4 {}
T {As in bias_mirror, a series replica of each line is compared with a smaller current, and the kicker slews the line while the replica is short.} 200 1610 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1720 0 0 {name=MLn1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1690 0 0 {name=l101 lab=vdda}
C {lab_pin.sym} 260 1750 0 0 {name=l102 lab=qn1}
C {lab_pin.sym} 220 1720 0 0 {name=l103 lab=pbias_trim}
C {lab_pin.sym} 260 1720 0 0 {name=l104 lab=vdda}
T {4 units in series: I0/4} 320 1712 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1720 0 0 {name=MLn2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1690 0 0 {name=l105 lab=qn1}
C {lab_pin.sym} 580 1750 0 0 {name=l106 lab=qn2}
C {lab_pin.sym} 540 1720 0 0 {name=l107 lab=pbias_trim}
C {lab_pin.sym} 580 1720 0 0 {name=l108 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 880 1720 0 0 {name=MLn3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1690 0 0 {name=l109 lab=qn2}
C {lab_pin.sym} 900 1750 0 0 {name=l110 lab=qn3}
C {lab_pin.sym} 860 1720 0 0 {name=l111 lab=pbias_trim}
C {lab_pin.sym} 900 1720 0 0 {name=l112 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1720 0 0 {name=MLn4 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1690 0 0 {name=l113 lab=qn3}
C {lab_pin.sym} 1220 1750 0 0 {name=l114 lab=cnl}
C {lab_pin.sym} 1180 1720 0 0 {name=l115 lab=pbias_trim}
C {lab_pin.sym} 1220 1720 0 0 {name=l116 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 240 1860 0 0 {name=MRn W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1830 2 1 {name=l117 lab=cnl}
C {lab_pin.sym} 260 1890 2 1 {name=l118 lab=vss}
C {lab_pin.sym} 220 1860 0 0 {name=l119 lab=nbias_ladder}
C {lab_pin.sym} 260 1860 2 1 {name=l120 lab=vss}
T {one unit of the n line: 2/3 I0} 320 1852 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1860 0 0 {name=MKn W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1830 2 1 {name=l121 lab=knl}
C {lab_pin.sym} 1540 1890 2 1 {name=l122 lab=nbias_ladder}
C {lab_pin.sym} 1500 1860 0 0 {name=l123 lab=cnl}
C {lab_pin.sym} 1540 1860 2 1 {name=l124 lab=vss}
T {follower kicker, pulls the line up} 1600 1852 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1720 0 0 {name=MKnE W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1690 0 0 {name=l125 lab=vdda}
C {lab_pin.sym} 1540 1750 0 0 {name=l126 lab=knl}
C {lab_pin.sym} 1500 1720 0 0 {name=l127 lab=enb}
C {lab_pin.sym} 1540 1720 0 0 {name=l128 lab=vdda}
T {cut while off} 1600 1712 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1720 0 0 {name=MKnR W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1690 0 0 {name=l129 lab=vdda}
C {lab_pin.sym} 1860 1750 0 0 {name=l130 lab=cnl}
C {lab_pin.sym} 1820 1720 0 0 {name=l131 lab=en}
C {lab_pin.sym} 1860 1720 0 0 {name=l132 lab=vdda}
T {armed high while off} 1920 1712 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 2020 0 0 {name=MLp1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1990 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 260 2050 0 0 {name=l134 lab=qp1}
C {lab_pin.sym} 220 2020 0 0 {name=l135 lab=pbias_ladder}
C {lab_pin.sym} 260 2020 0 0 {name=l136 lab=vdda}
T {2 units in series: I0/3} 320 2012 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2020 0 0 {name=MLp2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1990 0 0 {name=l137 lab=qp1}
C {lab_pin.sym} 580 2050 0 0 {name=l138 lab=cpl}
C {lab_pin.sym} 540 2020 0 0 {name=l139 lab=pbias_ladder}
C {lab_pin.sym} 580 2020 0 0 {name=l140 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 240 2160 0 0 {name=MRp1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2130 2 1 {name=l141 lab=cpl}
C {lab_pin.sym} 260 2190 2 1 {name=l142 lab=sp1}
C {lab_pin.sym} 220 2160 0 0 {name=l143 lab=nbias_ladder}
C {lab_pin.sym} 260 2160 2 1 {name=l144 lab=vss}
T {4 units of the n line in series: I0/6} 320 2152 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2160 0 0 {name=MRp2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2130 2 1 {name=l145 lab=sp1}
C {lab_pin.sym} 580 2190 2 1 {name=l146 lab=sp2}
C {lab_pin.sym} 540 2160 0 0 {name=l147 lab=nbias_ladder}
C {lab_pin.sym} 580 2160 2 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2160 0 0 {name=MRp3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2130 2 1 {name=l149 lab=sp2}
C {lab_pin.sym} 900 2190 2 1 {name=l150 lab=sp3}
C {lab_pin.sym} 860 2160 0 0 {name=l151 lab=nbias_ladder}
C {lab_pin.sym} 900 2160 2 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2160 0 0 {name=MRp4 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2130 2 1 {name=l153 lab=sp3}
C {lab_pin.sym} 1220 2190 2 1 {name=l154 lab=vss}
C {lab_pin.sym} 1180 2160 0 0 {name=l155 lab=nbias_ladder}
C {lab_pin.sym} 1220 2160 2 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 2020 0 0 {name=MKp W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 1990 0 0 {name=l157 lab=pbias_ladder}
C {lab_pin.sym} 1540 2050 0 0 {name=l158 lab=kpl}
C {lab_pin.sym} 1500 2020 0 0 {name=l159 lab=cpl}
C {lab_pin.sym} 1540 2020 0 0 {name=l160 lab=vdda}
T {low-VT follower kicker, W/L 1} 1600 2012 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2160 0 0 {name=MKpE W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 2130 2 1 {name=l161 lab=kpl}
C {lab_pin.sym} 1540 2190 2 1 {name=l162 lab=vss}
C {lab_pin.sym} 1500 2160 0 0 {name=l163 lab=en}
C {lab_pin.sym} 1540 2160 2 1 {name=l164 lab=vss}
T {cut while off} 1600 2152 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2160 0 0 {name=MKpR W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2130 2 1 {name=l165 lab=cpl}
C {lab_pin.sym} 1860 2190 2 1 {name=l166 lab=vss}
C {lab_pin.sym} 1820 2160 0 0 {name=l167 lab=enb}
C {lab_pin.sym} 1860 2160 2 1 {name=l168 lab=vss}
T {armed low while off} 1920 2152 0 0 0.2 0.2 {}
T {Estimated wire loads} 2400 -180 0 0 0.4 0.4 {}
C {capa.sym} 2440 -60 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2440 -90 0 0 {name=l169 lab=nbias_ladder}
C {lab_pin.sym} 2440 -30 0 0 {name=l170 lab=vss}
C {capa.sym} 2560 -60 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2560 -90 0 0 {name=l171 lab=pbias_ladder}
C {lab_pin.sym} 2560 -30 0 0 {name=l172 lab=vss}
C {capa.sym} 2680 -60 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2680 -90 0 0 {name=l173 lab=ncas}
C {lab_pin.sym} 2680 -30 0 0 {name=l174 lab=vss}
