v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_ota.sch  common-mode error amplifier and reference} -560 -420 0 0 0.45 0.45 {}
T {Ports} -560 -330 0 0 0.3 0.3 {}
C {iopin.sym} -480 -280 0 0 {name=p1 lab=vdda}
C {iopin.sym} -480 -250 0 0 {name=p2 lab=vss}
C {ipin.sym} -480 -220 0 0 {name=p3 lab=en}
C {ipin.sym} -480 -190 0 0 {name=p4 lab=cm_sense}
C {opin.sym} -480 -160 0 0 {name=p5 lab=cm_ctrl}
C {ipin.sym} -480 -130 0 0 {name=p6 lab=nbias_fixed}
C {ipin.sym} -480 -100 0 0 {name=p7 lab=pbias_fixed}
T {Tail, 5 fixed units} -200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -240 0 0 {name=MT1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -220 -240 0 0 {name=l2 lab=pbias_fixed}
C {lab_pin.sym} -180 -210 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -180 -240 0 1 {name=l4 lab=vdda}
T {65 nA total} -230 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -70 -240 0 0 {name=MT2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -50 -270 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} -90 -240 0 0 {name=l6 lab=pbias_fixed}
C {lab_pin.sym} -50 -210 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -50 -240 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 60 -240 0 0 {name=MT3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -270 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 40 -240 0 0 {name=l10 lab=pbias_fixed}
C {lab_pin.sym} 80 -210 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 80 -240 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 190 -240 0 0 {name=MT4 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 -270 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 170 -240 0 0 {name=l14 lab=pbias_fixed}
C {lab_pin.sym} 210 -210 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 210 -240 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 320 -240 0 0 {name=MT5 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 300 -240 0 0 {name=l18 lab=pbias_fixed}
C {lab_pin.sym} 340 -210 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 340 -240 0 1 {name=l20 lab=vdda}
T {Input pair} -200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -40 0 0 {name=MP1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -70 0 1 {name=l49 lab=tail}
C {lab_pin.sym} -220 -40 0 0 {name=l50 lab=cm_sense}
C {lab_pin.sym} -180 -10 0 1 {name=l51 lab=mirror}
C {lab_pin.sym} -180 -40 0 1 {name=l52 lab=tail}
T {8 in parallel, weak inversion, low gds} -230 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MP5 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 380 -40 0 0 {name=l54 lab=reference}
C {lab_pin.sym} 420 -10 0 1 {name=l55 lab=cm_ctrl}
C {lab_pin.sym} 420 -40 0 1 {name=l56 lab=tail}
T {8 in parallel, well at tail} 370 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -70 -40 0 0 {name=MP2 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -50 -70 0 1 {name=l57 lab=tail}
C {lab_pin.sym} -90 -40 0 0 {name=l58 lab=cm_sense}
C {lab_pin.sym} -50 -10 0 1 {name=l59 lab=mirror}
C {lab_pin.sym} -50 -40 0 1 {name=l60 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 530 -40 0 0 {name=MP6 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 550 -70 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 510 -40 0 0 {name=l62 lab=reference}
C {lab_pin.sym} 550 -10 0 1 {name=l63 lab=cm_ctrl}
C {lab_pin.sym} 550 -40 0 1 {name=l64 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 60 -40 0 0 {name=MP3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -70 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 40 -40 0 0 {name=l66 lab=cm_sense}
C {lab_pin.sym} 80 -10 0 1 {name=l67 lab=mirror}
C {lab_pin.sym} 80 -40 0 1 {name=l68 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 660 -40 0 0 {name=MP7 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -70 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 640 -40 0 0 {name=l70 lab=reference}
C {lab_pin.sym} 680 -10 0 1 {name=l71 lab=cm_ctrl}
C {lab_pin.sym} 680 -40 0 1 {name=l72 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 190 -40 0 0 {name=MP4 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 -70 0 1 {name=l73 lab=tail}
C {lab_pin.sym} 170 -40 0 0 {name=l74 lab=cm_sense}
C {lab_pin.sym} 210 -10 0 1 {name=l75 lab=mirror}
C {lab_pin.sym} 210 -40 0 1 {name=l76 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 790 -40 0 0 {name=MP8 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 810 -70 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 770 -40 0 0 {name=l78 lab=reference}
C {lab_pin.sym} 810 -10 0 1 {name=l79 lab=cm_ctrl}
C {lab_pin.sym} 810 -40 0 1 {name=l80 lab=tail}
T {Mirror load} -200 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 180 0 0 {name=MN1 W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 150 0 1 {name=l81 lab=mirror}
C {lab_pin.sym} -220 180 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} -180 210 0 1 {name=l83 lab=load_a1}
C {lab_pin.sym} -180 180 0 1 {name=l84 lab=vss}
T {3 in series, W/L 1/30, gain and a fast mirror} -230 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=MN4 W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l85 lab=cm_ctrl}
C {lab_pin.sym} 380 180 0 0 {name=l86 lab=mirror}
C {lab_pin.sym} 420 210 0 1 {name=l87 lab=load_b1}
C {lab_pin.sym} 420 180 0 1 {name=l88 lab=vss}
T {matches the diode stack} 370 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 290 0 0 {name=MN2 W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 260 0 1 {name=l89 lab=load_a1}
C {lab_pin.sym} -220 290 0 0 {name=l90 lab=mirror}
C {lab_pin.sym} -180 320 0 1 {name=l91 lab=load_a2}
C {lab_pin.sym} -180 290 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 290 0 0 {name=MN5 W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 260 0 1 {name=l93 lab=load_b1}
C {lab_pin.sym} 380 290 0 0 {name=l94 lab=mirror}
C {lab_pin.sym} 420 320 0 1 {name=l95 lab=load_b2}
C {lab_pin.sym} 420 290 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MN3 W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l97 lab=load_a2}
C {lab_pin.sym} -220 400 0 0 {name=l98 lab=mirror}
C {lab_pin.sym} -180 430 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -180 400 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN6 W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l101 lab=load_b2}
C {lab_pin.sym} 380 400 0 0 {name=l102 lab=mirror}
C {lab_pin.sym} 420 430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l104 lab=vss}
T {Reference, four units at U} 1000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=MR1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 980 -40 0 0 {name=l106 lab=pbias_fixed}
C {lab_pin.sym} 1020 -10 0 1 {name=l107 lab=reference}
C {lab_pin.sym} 1020 -40 0 1 {name=l108 lab=vdda}
T {2 fixed units, U} 970 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1130 -40 0 0 {name=MR2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1150 -70 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 1110 -40 0 0 {name=l110 lab=pbias_fixed}
C {lab_pin.sym} 1150 -10 0 1 {name=l111 lab=reference}
C {lab_pin.sym} 1150 -40 0 1 {name=l112 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 180 0 0 {name=MR5 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=l121 lab=reference}
C {lab_pin.sym} 980 180 0 0 {name=l122 lab=reference}
C {lab_pin.sym} 1020 210 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1020 180 0 1 {name=l124 lab=vss}
T {4 units at U/4, match cm_sense} 970 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1130 180 0 0 {name=MR6 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1150 150 0 1 {name=lr1 lab=reference}
C {lab_pin.sym} 1110 180 0 0 {name=lr2 lab=reference}
C {lab_pin.sym} 1150 210 0 1 {name=lr3 lab=vss}
C {lab_pin.sym} 1150 180 0 1 {name=lr4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 180 0 0 {name=MR7 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 150 0 1 {name=lr5 lab=reference}
C {lab_pin.sym} 1240 180 0 0 {name=lr6 lab=reference}
C {lab_pin.sym} 1280 210 0 1 {name=lr7 lab=vss}
C {lab_pin.sym} 1280 180 0 1 {name=lr8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1390 180 0 0 {name=MR8 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1410 150 0 1 {name=lr9 lab=reference}
C {lab_pin.sym} 1370 180 0 0 {name=lr10 lab=reference}
C {lab_pin.sym} 1410 210 0 1 {name=lr11 lab=vss}
C {lab_pin.sym} 1410 180 0 1 {name=lr12 lab=vss}
T {Power-down clamp} 1000 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MI1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 980 400 0 0 {name=l130 lab=en}
C {lab_pin.sym} 1020 430 0 1 {name=l131 lab=enable_n}
C {lab_pin.sym} 1020 400 0 1 {name=l132 lab=vdda}
T {inverter, L 1 against leakage} 970 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=MI2 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l133 lab=enable_n}
C {lab_pin.sym} 980 520 0 0 {name=l134 lab=en}
C {lab_pin.sym} 1020 550 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1020 520 0 1 {name=l136 lab=vss}
T {inverter} 970 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MZ W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l137 lab=cm_ctrl}
C {lab_pin.sym} 1180 520 0 0 {name=l138 lab=enable_n}
C {lab_pin.sym} 1220 550 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l140 lab=vss}
T {parks cm_ctrl at VSS} 1170 560 0 0 0.16 0.16 {}
T {Input pair, second half} 100 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 680 0 0 {name=MP9 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 650 0 1 {name=lp1 lab=tail}
C {lab_pin.sym} 80 680 0 0 {name=lp2 lab=cm_sense}
C {lab_pin.sym} 120 710 0 1 {name=lp3 lab=mirror}
C {lab_pin.sym} 120 680 0 1 {name=lp4 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 230 680 0 0 {name=MP10 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 650 0 1 {name=lp5 lab=tail}
C {lab_pin.sym} 210 680 0 0 {name=lp6 lab=cm_sense}
C {lab_pin.sym} 250 710 0 1 {name=lp7 lab=mirror}
C {lab_pin.sym} 250 680 0 1 {name=lp8 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 360 680 0 0 {name=MP11 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 650 0 1 {name=lp9 lab=tail}
C {lab_pin.sym} 340 680 0 0 {name=lp10 lab=cm_sense}
C {lab_pin.sym} 380 710 0 1 {name=lp11 lab=mirror}
C {lab_pin.sym} 380 680 0 1 {name=lp12 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 490 680 0 0 {name=MP12 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 510 650 0 1 {name=lp13 lab=tail}
C {lab_pin.sym} 470 680 0 0 {name=lp14 lab=cm_sense}
C {lab_pin.sym} 510 710 0 1 {name=lp15 lab=mirror}
C {lab_pin.sym} 510 680 0 1 {name=lp16 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MP13 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=lp17 lab=tail}
C {lab_pin.sym} 80 800 0 0 {name=lp18 lab=reference}
C {lab_pin.sym} 120 830 0 1 {name=lp19 lab=cm_ctrl}
C {lab_pin.sym} 120 800 0 1 {name=lp20 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 230 800 0 0 {name=MP14 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 770 0 1 {name=lp21 lab=tail}
C {lab_pin.sym} 210 800 0 0 {name=lp22 lab=reference}
C {lab_pin.sym} 250 830 0 1 {name=lp23 lab=cm_ctrl}
C {lab_pin.sym} 250 800 0 1 {name=lp24 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 360 800 0 0 {name=MP15 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=lp25 lab=tail}
C {lab_pin.sym} 340 800 0 0 {name=lp26 lab=reference}
C {lab_pin.sym} 380 830 0 1 {name=lp27 lab=cm_ctrl}
C {lab_pin.sym} 380 800 0 1 {name=lp28 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 490 800 0 0 {name=MP16 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 510 770 0 1 {name=lp29 lab=tail}
C {lab_pin.sym} 470 800 0 0 {name=lp30 lab=reference}
C {lab_pin.sym} 510 830 0 1 {name=lp31 lab=cm_ctrl}
C {lab_pin.sym} 510 800 0 1 {name=lp32 lab=tail}
T {8 a side in all, for offset} 70 840 0 0 0.16 0.16 {}
T {Wire loads} -200 560 0 0 0.3 0.3 {}
C {capa.sym} -180 660 0 0 {name=Cw1 m=1 value=30f}
C {lab_pin.sym} -180 630 0 1 {name=l141 lab=cm_ctrl}
C {lab_pin.sym} -180 690 0 1 {name=l142 lab=vss}
C {capa.sym} -80 660 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} -80 630 0 1 {name=l143 lab=cm_sense}
C {lab_pin.sym} -80 690 0 1 {name=l144 lab=vss}
