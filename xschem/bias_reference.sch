v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_reference.sch  PTAT beta-multiplier reference, K = 8} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -20 -180 0 0 {name=p1 lab=vdda}
C {iopin.sym} -20 -150 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -120 0 0 {name=p3 lab=en}
C {opin.sym} -20 -90 0 0 {name=p4 lab=iref}
T {PMOS mirror, low-VT, with cascode bias} 200 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -160 0 0 {name=MP1 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -190 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 260 -130 0 1 {name=l2 lab=a1}
C {lab_pin.sym} 220 -160 0 0 {name=l3 lab=p}
C {lab_pin.sym} 260 -160 0 1 {name=l4 lab=vdda}
T {left branch, W/L 0.2, V_SG 0.46 V} 300 -146 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -160 0 0 {name=MP2 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -190 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 580 -130 0 1 {name=l6 lab=p}
C {lab_pin.sym} 540 -160 0 0 {name=l7 lab=p}
C {lab_pin.sym} 580 -160 0 1 {name=l8 lab=vdda}
T {diode of the right branch} 620 -146 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -160 0 0 {name=MP3 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -190 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 900 -130 0 1 {name=l10 lab=a3}
C {lab_pin.sym} 860 -160 0 0 {name=l11 lab=p}
C {lab_pin.sym} 900 -160 0 1 {name=l12 lab=vdda}
T {output copy, 1:1} 940 -146 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -40 0 0 {name=MP1C W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -70 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 260 -10 0 1 {name=l14 lab=nc}
C {lab_pin.sym} 220 -40 0 0 {name=l15 lab=pcas}
C {lab_pin.sym} 260 -40 0 1 {name=l16 lab=vdda}
T {cascode, holds MP1 V_DS near MP2} 300 -26 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -40 0 0 {name=MP3C W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -70 0 1 {name=l17 lab=a3}
C {lab_pin.sym} 900 -10 0 1 {name=l18 lab=iref}
C {lab_pin.sym} 860 -40 0 0 {name=l19 lab=pcas}
C {lab_pin.sym} 900 -40 0 1 {name=l20 lab=vdda}
T {cascode, supply rejection of iref} 940 -26 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=MPB W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1220 -130 0 1 {name=l22 lab=pcas}
C {lab_pin.sym} 1180 -160 0 0 {name=l23 lab=pcas}
C {lab_pin.sym} 1220 -160 0 1 {name=l24 lab=vdda}
T {standard-VT diode, 0.5 V above MP1 V_SG} 1260 -146 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MNB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l25 lab=pcas}
C {lab_pin.sym} 1220 -10 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1180 -40 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 1220 -40 0 1 {name=l28 lab=vss}
T {about 2.5 nA from n1} 1260 -26 0 0 0.2 0.2 {}
T {NMOS pair, K = 8, and cascode} 200 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 120 0 0 {name=MN1C W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 90 0 1 {name=l29 lab=nc}
C {lab_pin.sym} 260 150 0 1 {name=l30 lab=n1}
C {lab_pin.sym} 220 120 0 0 {name=l31 lab=nc}
C {lab_pin.sym} 260 120 0 1 {name=l32 lab=vss}
T {low-VT cascode diode, keeps MP1C headroom} 300 134 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 260 270 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 220 240 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 260 240 0 1 {name=l36 lab=vss}
T {unit translinear diode, IC 0.02} 300 254 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 120 0 0 {name=MN2C W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 90 0 1 {name=l37 lab=p}
C {lab_pin.sym} 580 150 0 1 {name=l38 lab=d2}
C {lab_pin.sym} 540 120 0 0 {name=l39 lab=nc}
C {lab_pin.sym} 580 120 0 1 {name=l40 lab=vss}
T {copy of MN1C, pins d2 near n1} 620 134 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 240 0 0 {name=MN2_1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 210 0 1 {name=l41 lab=d2}
C {lab_pin.sym} 580 270 0 1 {name=l42 lab=s2}
C {lab_pin.sym} 540 240 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 580 240 0 1 {name=l44 lab=s2}
T {8 units, body at own source (deep n-well)} 620 254 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=MN2_2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l45 lab=d2}
C {lab_pin.sym} 740 270 0 1 {name=l46 lab=s2}
C {lab_pin.sym} 700 240 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 740 240 0 1 {name=l48 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 880 240 0 0 {name=MN2_3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 210 0 1 {name=l49 lab=d2}
C {lab_pin.sym} 900 270 0 1 {name=l50 lab=s2}
C {lab_pin.sym} 860 240 0 0 {name=l51 lab=n1}
C {lab_pin.sym} 900 240 0 1 {name=l52 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=MN2_4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l53 lab=d2}
C {lab_pin.sym} 1060 270 0 1 {name=l54 lab=s2}
C {lab_pin.sym} 1020 240 0 0 {name=l55 lab=n1}
C {lab_pin.sym} 1060 240 0 1 {name=l56 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MN2_5 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l57 lab=d2}
C {lab_pin.sym} 1220 270 0 1 {name=l58 lab=s2}
C {lab_pin.sym} 1180 240 0 0 {name=l59 lab=n1}
C {lab_pin.sym} 1220 240 0 1 {name=l60 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 1360 240 0 0 {name=MN2_6 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 210 0 1 {name=l61 lab=d2}
C {lab_pin.sym} 1380 270 0 1 {name=l62 lab=s2}
C {lab_pin.sym} 1340 240 0 0 {name=l63 lab=n1}
C {lab_pin.sym} 1380 240 0 1 {name=l64 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 1520 240 0 0 {name=MN2_7 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 210 0 1 {name=l65 lab=d2}
C {lab_pin.sym} 1540 270 0 1 {name=l66 lab=s2}
C {lab_pin.sym} 1500 240 0 0 {name=l67 lab=n1}
C {lab_pin.sym} 1540 240 0 1 {name=l68 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=MN2_8 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l69 lab=d2}
C {lab_pin.sym} 1700 270 0 1 {name=l70 lab=s2}
C {lab_pin.sym} 1660 240 0 0 {name=l71 lab=n1}
C {lab_pin.sym} 1700 240 0 1 {name=l72 lab=s2}
T {PTAT resistor, 16 segments of res_high_po_0p35} 200 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 400 0 0 {name=R1 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 370 0 1 {name=l73 lab=s2}
C {lab_pin.sym} 240 430 0 1 {name=l74 lab=r1}
C {lab_pin.sym} 220 400 0 0 {name=l75 lab=vss}
T {254 um each, 4.05 MOhm effective} 270 414 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 400 0 0 {name=R2 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 340 370 0 1 {name=l76 lab=r1}
C {lab_pin.sym} 340 430 0 1 {name=l77 lab=r2}
C {lab_pin.sym} 320 400 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 400 0 0 {name=R3 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 370 0 1 {name=l79 lab=r2}
C {lab_pin.sym} 440 430 0 1 {name=l80 lab=r3}
C {lab_pin.sym} 420 400 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 400 0 0 {name=R4 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 540 370 0 1 {name=l82 lab=r3}
C {lab_pin.sym} 540 430 0 1 {name=l83 lab=r4}
C {lab_pin.sym} 520 400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 400 0 0 {name=R5 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 370 0 1 {name=l85 lab=r4}
C {lab_pin.sym} 640 430 0 1 {name=l86 lab=r5}
C {lab_pin.sym} 620 400 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 400 0 0 {name=R6 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 740 370 0 1 {name=l88 lab=r5}
C {lab_pin.sym} 740 430 0 1 {name=l89 lab=r6}
C {lab_pin.sym} 720 400 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 400 0 0 {name=R7 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 370 0 1 {name=l91 lab=r6}
C {lab_pin.sym} 840 430 0 1 {name=l92 lab=r7}
C {lab_pin.sym} 820 400 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 400 0 0 {name=R8 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 370 0 1 {name=l94 lab=r7}
C {lab_pin.sym} 940 430 0 1 {name=l95 lab=r8}
C {lab_pin.sym} 920 400 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 400 0 0 {name=R9 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 370 0 1 {name=l97 lab=r8}
C {lab_pin.sym} 1040 430 0 1 {name=l98 lab=r9}
C {lab_pin.sym} 1020 400 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 400 0 0 {name=R10 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 370 0 1 {name=l100 lab=r9}
C {lab_pin.sym} 1140 430 0 1 {name=l101 lab=r10}
C {lab_pin.sym} 1120 400 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 400 0 0 {name=R11 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 370 0 1 {name=l103 lab=r10}
C {lab_pin.sym} 1240 430 0 1 {name=l104 lab=r11}
C {lab_pin.sym} 1220 400 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1340 400 0 0 {name=R12 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1340 370 0 1 {name=l106 lab=r11}
C {lab_pin.sym} 1340 430 0 1 {name=l107 lab=r12}
C {lab_pin.sym} 1320 400 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 400 0 0 {name=R13 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 370 0 1 {name=l109 lab=r12}
C {lab_pin.sym} 1440 430 0 1 {name=l110 lab=r13}
C {lab_pin.sym} 1420 400 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 400 0 0 {name=R14 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 370 0 1 {name=l112 lab=r13}
C {lab_pin.sym} 1540 430 0 1 {name=l113 lab=r14}
C {lab_pin.sym} 1520 400 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 400 0 0 {name=R15 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 370 0 1 {name=l115 lab=r14}
C {lab_pin.sym} 1640 430 0 1 {name=l116 lab=r15}
C {lab_pin.sym} 1620 400 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 400 0 0 {name=R16 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1740 370 0 1 {name=l118 lab=r15}
C {lab_pin.sym} 1740 430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1720 400 0 0 {name=l120 lab=vss}
T {Enable and start-up} 200 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 580 0 0 {name=MIP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 550 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 260 610 0 1 {name=l122 lab=enb}
C {lab_pin.sym} 220 580 0 0 {name=l123 lab=en}
C {lab_pin.sym} 260 580 0 1 {name=l124 lab=vdda}
T {enable inverter} 300 594 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 700 0 0 {name=MIN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 670 0 1 {name=l125 lab=enb}
C {lab_pin.sym} 260 730 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l127 lab=en}
C {lab_pin.sym} 260 700 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 580 0 0 {name=MSP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 550 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 580 610 0 1 {name=l130 lab=p}
C {lab_pin.sym} 540 580 0 0 {name=l131 lab=en}
C {lab_pin.sym} 580 580 0 1 {name=l132 lab=vdda}
T {off: mirror gate to VDDA} 620 594 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 700 0 0 {name=MSN1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 670 0 1 {name=l133 lab=n1}
C {lab_pin.sym} 580 730 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 540 700 0 0 {name=l135 lab=enb}
C {lab_pin.sym} 580 700 0 1 {name=l136 lab=vss}
T {off: n1 to VSS} 620 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 820 0 0 {name=MSNC W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 790 0 1 {name=l137 lab=nc}
C {lab_pin.sym} 580 850 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 540 820 0 0 {name=l139 lab=enb}
C {lab_pin.sym} 580 820 0 1 {name=l140 lab=vss}
T {off: nc to VSS} 620 834 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 580 0 0 {name=MSTP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 550 0 1 {name=l141 lab=vdda}
C {lab_pin.sym} 900 610 0 1 {name=l142 lab=st}
C {lab_pin.sym} 860 580 0 0 {name=l143 lab=en}
C {lab_pin.sym} 900 580 0 1 {name=l144 lab=vdda}
T {arms st high while en is low} 940 594 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 700 0 0 {name=MST1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l145 lab=p}
C {lab_pin.sym} 900 730 0 1 {name=l146 lab=kick}
C {lab_pin.sym} 860 700 0 0 {name=l147 lab=st}
C {lab_pin.sym} 900 700 0 1 {name=l148 lab=vss}
T {kick: pulls p low} 940 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MST2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l149 lab=pcas}
C {lab_pin.sym} 1220 730 0 1 {name=l150 lab=kick}
C {lab_pin.sym} 1180 700 0 0 {name=l151 lab=st}
C {lab_pin.sym} 1220 700 0 1 {name=l152 lab=vss}
T {kick: pulls pcas low} 1260 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 820 0 0 {name=MSTE W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 790 0 1 {name=l153 lab=kick}
C {lab_pin.sym} 900 850 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 860 820 0 0 {name=l155 lab=en}
C {lab_pin.sym} 900 820 0 1 {name=l156 lab=vss}
T {no kick path while off} 940 834 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 820 0 0 {name=MSTD W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 790 0 1 {name=l157 lab=st}
C {lab_pin.sym} 1220 850 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1180 820 0 0 {name=l159 lab=n1}
C {lab_pin.sym} 1220 820 0 1 {name=l160 lab=vss}
T {disarms once n1 is up} 1260 834 0 0 0.2 0.2 {}
T {st is left floating low after the kick, so the running cell draws no start-up current.} 560 900 0 0 0.22 0.22 {}
T {Estimated wire loads} 1600 500 0 0 0.4 0.4 {}
C {capa.sym} 1640 600 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1640 570 0 1 {name=l161 lab=p}
C {lab_pin.sym} 1640 630 0 1 {name=l162 lab=vss}
C {capa.sym} 1760 600 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 570 0 1 {name=l163 lab=n1}
C {lab_pin.sym} 1760 630 0 1 {name=l164 lab=vss}
C {capa.sym} 1880 600 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1880 570 0 1 {name=l165 lab=pcas}
C {lab_pin.sym} 1880 630 0 1 {name=l166 lab=vss}
