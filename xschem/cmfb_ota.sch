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
T {Tail, 12 fixed units} -200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -240 0 0 {name=MT1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -220 -240 0 0 {name=l2 lab=pbias_fixed}
C {lab_pin.sym} -180 -210 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -180 -240 0 1 {name=l4 lab=vdda}
T {156 nA total} -230 -200 0 0 0.16 0.16 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 450 -240 0 0 {name=MT6 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -270 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 430 -240 0 0 {name=l22 lab=pbias_fixed}
C {lab_pin.sym} 470 -210 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 470 -240 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 580 -240 0 0 {name=MT7 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -270 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 560 -240 0 0 {name=l26 lab=pbias_fixed}
C {lab_pin.sym} 600 -210 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 600 -240 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 710 -240 0 0 {name=MT8 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 -270 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 690 -240 0 0 {name=l30 lab=pbias_fixed}
C {lab_pin.sym} 730 -210 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 730 -240 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 840 -240 0 0 {name=MT9 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -270 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 820 -240 0 0 {name=l34 lab=pbias_fixed}
C {lab_pin.sym} 860 -210 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 860 -240 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 970 -240 0 0 {name=MT10 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 990 -270 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 950 -240 0 0 {name=l38 lab=pbias_fixed}
C {lab_pin.sym} 990 -210 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 990 -240 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -240 0 0 {name=MT11 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1080 -240 0 0 {name=l42 lab=pbias_fixed}
C {lab_pin.sym} 1120 -210 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1120 -240 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1230 -240 0 0 {name=MT12 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1250 -270 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1210 -240 0 0 {name=l46 lab=pbias_fixed}
C {lab_pin.sym} 1250 -210 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1250 -240 0 1 {name=l48 lab=vdda}
T {Input pair} -200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -40 0 0 {name=MP1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -70 0 1 {name=l49 lab=tail}
C {lab_pin.sym} -220 -40 0 0 {name=l50 lab=cm_sense}
C {lab_pin.sym} -180 -10 0 1 {name=l51 lab=mirror}
C {lab_pin.sym} -180 -40 0 1 {name=l52 lab=tail}
T {4 in parallel, weak inversion, low gds} -230 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MP5 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 380 -40 0 0 {name=l54 lab=reference}
C {lab_pin.sym} 420 -10 0 1 {name=l55 lab=cm_ctrl}
C {lab_pin.sym} 420 -40 0 1 {name=l56 lab=tail}
T {4 in parallel, well at tail} 370 0 0 0 0.16 0.16 {}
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
C {sky130_fd_pr/nfet_01v8.sym} -200 180 0 0 {name=MN1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 150 0 1 {name=l81 lab=mirror}
C {lab_pin.sym} -220 180 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} -180 210 0 1 {name=l83 lab=load_a1}
C {lab_pin.sym} -180 180 0 1 {name=l84 lab=vss}
T {3 in series, W/L 1/60 for gain} -230 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=MN4 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l85 lab=cm_ctrl}
C {lab_pin.sym} 380 180 0 0 {name=l86 lab=mirror}
C {lab_pin.sym} 420 210 0 1 {name=l87 lab=load_b1}
C {lab_pin.sym} 420 180 0 1 {name=l88 lab=vss}
T {matches the diode stack} 370 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 290 0 0 {name=MN2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 260 0 1 {name=l89 lab=load_a1}
C {lab_pin.sym} -220 290 0 0 {name=l90 lab=mirror}
C {lab_pin.sym} -180 320 0 1 {name=l91 lab=load_a2}
C {lab_pin.sym} -180 290 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 290 0 0 {name=MN5 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 260 0 1 {name=l93 lab=load_b1}
C {lab_pin.sym} 380 290 0 0 {name=l94 lab=mirror}
C {lab_pin.sym} 420 320 0 1 {name=l95 lab=load_b2}
C {lab_pin.sym} 420 290 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MN3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l97 lab=load_a2}
C {lab_pin.sym} -220 400 0 0 {name=l98 lab=mirror}
C {lab_pin.sym} -180 430 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -180 400 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN6 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l101 lab=load_b2}
C {lab_pin.sym} 380 400 0 0 {name=l102 lab=mirror}
C {lab_pin.sym} 420 430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l104 lab=vss}
T {Reference, V_GS at U} 1000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=MR1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 980 -40 0 0 {name=l106 lab=pbias_fixed}
C {lab_pin.sym} 1020 -10 0 1 {name=l107 lab=reference}
C {lab_pin.sym} 1020 -40 0 1 {name=l108 lab=vdda}
T {4 fixed units, 2U} 970 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1130 -40 0 0 {name=MR2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1150 -70 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 1110 -40 0 0 {name=l110 lab=pbias_fixed}
C {lab_pin.sym} 1150 -10 0 1 {name=l111 lab=reference}
C {lab_pin.sym} 1150 -40 0 1 {name=l112 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -40 0 0 {name=MR3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -70 0 1 {name=l113 lab=vdda}
C {lab_pin.sym} 1240 -40 0 0 {name=l114 lab=pbias_fixed}
C {lab_pin.sym} 1280 -10 0 1 {name=l115 lab=reference}
C {lab_pin.sym} 1280 -40 0 1 {name=l116 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1390 -40 0 0 {name=MR4 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1410 -70 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 1370 -40 0 0 {name=l118 lab=pbias_fixed}
C {lab_pin.sym} 1410 -10 0 1 {name=l119 lab=reference}
C {lab_pin.sym} 1410 -40 0 1 {name=l120 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 180 0 0 {name=MR5 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=l121 lab=reference}
C {lab_pin.sym} 980 180 0 0 {name=l122 lab=reference}
C {lab_pin.sym} 1020 210 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1020 180 0 1 {name=l124 lab=vss}
T {two units} 970 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1130 180 0 0 {name=MR6 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1150 150 0 1 {name=l125 lab=reference}
C {lab_pin.sym} 1110 180 0 0 {name=l126 lab=reference}
C {lab_pin.sym} 1150 210 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1150 180 0 1 {name=l128 lab=vss}
T {unit} 1100 220 0 0 0.16 0.16 {}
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
T {Wire loads} -200 560 0 0 0.3 0.3 {}
C {capa.sym} -180 660 0 0 {name=Cw1 m=1 value=30f}
C {lab_pin.sym} -180 630 0 1 {name=l141 lab=cm_ctrl}
C {lab_pin.sym} -180 690 0 1 {name=l142 lab=vss}
C {capa.sym} -80 660 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} -80 630 0 1 {name=l143 lab=cm_sense}
C {lab_pin.sym} -80 690 0 1 {name=l144 lab=vss}
