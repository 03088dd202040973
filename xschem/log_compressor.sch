v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {log_compressor.sch  input log compressor, lifts and common-mode sense} -560 -420 0 0 0.45 0.45 {}
T {Ports} -560 -330 0 0 0.3 0.3 {}
C {iopin.sym} -480 -280 0 0 {name=p1 lab=vdda}
C {iopin.sym} -480 -250 0 0 {name=p2 lab=vss}
C {ipin.sym} -480 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -480 -190 0 0 {name=p4 lab=inn}
C {opin.sym} -480 -160 0 0 {name=p5 lab=lup}
C {opin.sym} -480 -130 0 0 {name=p6 lab=lun}
C {opin.sym} -480 -100 0 0 {name=p7 lab=cm_sense}
C {ipin.sym} -480 -70 0 0 {name=p8 lab=cm_ctrl}
C {ipin.sym} -480 -40 0 0 {name=p9 lab=pbias_trim}
C {ipin.sym} -480 -10 0 0 {name=p10 lab=nbias_trim}
C {ipin.sym} -480 20 0 0 {name=p11 lab=pbias_fixed}
C {ipin.sym} -480 50 0 0 {name=p12 lab=nbias_fixed}
T {Compressor node inp} -200 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -240 0 0 {name=MAP1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -220 -240 0 0 {name=l2 lab=pbias_fixed}
C {lab_pin.sym} -180 -210 0 1 {name=l3 lab=inp}
C {lab_pin.sym} -180 -240 0 1 {name=l4 lab=vdda}
T {two fixed units add 26 nA} -230 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -240 0 0 {name=MAP2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -270 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} -60 -240 0 0 {name=l6 lab=pbias_fixed}
C {lab_pin.sym} -20 -210 0 1 {name=l7 lab=inp}
C {lab_pin.sym} -20 -240 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 120 -240 0 0 {name=MLP1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -270 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 100 -240 0 0 {name=l10 lab=pbias_trim}
C {lab_pin.sym} 140 -210 0 1 {name=l11 lab=lup}
C {lab_pin.sym} 140 -240 0 1 {name=l12 lab=vdda}
T {trim unit, I_T into the lift} 90 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -60 0 0 {name=MLP2 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -90 0 1 {name=l13 lab=lup}
C {lab_pin.sym} 100 -60 0 0 {name=l14 lab=lup}
C {lab_pin.sym} 140 -30 0 1 {name=l15 lab=inp}
C {lab_pin.sym} 140 -60 0 1 {name=l16 lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 480 -60 0 0 {name=MLP4 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -90 0 1 {name=l300 lab=lup}
C {lab_pin.sym} 460 -60 0 0 {name=l301 lab=lup}
C {lab_pin.sym} 500 -30 0 1 {name=l302 lab=inp}
C {lab_pin.sym} 500 -60 0 1 {name=l303 lab=inp}
T {two units, body at U (deep n-well)} 90 -20 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=MDP W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 90 0 1 {name=l17 lab=inp}
C {lab_pin.sym} -220 120 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -180 150 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -180 120 0 1 {name=l20 lab=vss}
T {half unit, U at the state density} -230 160 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 120 0 0 {name=MLP3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 90 0 1 {name=l21 lab=inp}
C {lab_pin.sym} 100 120 0 0 {name=l22 lab=nbias_trim}
C {lab_pin.sym} 140 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 140 120 0 1 {name=l24 lab=vss}
T {trim unit, returns I_T} 90 160 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -60 0 0 {name=MKP W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -90 0 1 {name=l25 lab=sense}
C {lab_pin.sym} 260 -60 0 0 {name=l26 lab=lup}
C {lab_pin.sym} 300 -30 0 1 {name=l27 lab=replica_inp}
C {lab_pin.sym} 300 -60 0 1 {name=l28 lab=replica_inp}
T {unit, deep n-well, holds replica V_DS near U} 250 -20 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 120 0 0 {name=MSP W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 90 0 1 {name=l29 lab=replica_inp}
C {lab_pin.sym} 260 120 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 300 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 300 120 0 1 {name=l32 lab=vss}
T {half-unit replica of the U diode} 250 160 0 0 0.16 0.16 {}
T {Correction sink inp} -60 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 380 0 0 {name=MCP1 W=52 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 350 0 1 {name=l33 lab=inp}
C {lab_pin.sym} -60 380 0 0 {name=l34 lab=cm_ctrl}
C {lab_pin.sym} -20 410 0 1 {name=l35 lab=stack_inp1}
C {lab_pin.sym} -20 380 0 1 {name=l36 lab=vss}
T {2 in series, W/L 52/40, 2080 um2 for matching, short for phase} -70 420 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 480 0 0 {name=MCP2 W=52 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 450 0 1 {name=l37 lab=stack_inp1}
C {lab_pin.sym} -60 480 0 0 {name=l38 lab=cm_ctrl}
C {lab_pin.sym} -20 510 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -20 480 0 1 {name=l40 lab=vss}
T {Compressor node inn} 700 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=MAN1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 680 -240 0 0 {name=l46 lab=pbias_fixed}
C {lab_pin.sym} 720 -210 0 1 {name=l47 lab=inn}
C {lab_pin.sym} 720 -240 0 1 {name=l48 lab=vdda}
T {two fixed units add 26 nA} 670 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -240 0 0 {name=MAN2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -270 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 840 -240 0 0 {name=l50 lab=pbias_fixed}
C {lab_pin.sym} 880 -210 0 1 {name=l51 lab=inn}
C {lab_pin.sym} 880 -240 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -240 0 0 {name=MLN1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -270 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1000 -240 0 0 {name=l54 lab=pbias_trim}
C {lab_pin.sym} 1040 -210 0 1 {name=l55 lab=lun}
C {lab_pin.sym} 1040 -240 0 1 {name=l56 lab=vdda}
T {trim unit, I_T into the lift} 990 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -60 0 0 {name=MLN2 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -90 0 1 {name=l57 lab=lun}
C {lab_pin.sym} 1000 -60 0 0 {name=l58 lab=lun}
C {lab_pin.sym} 1040 -30 0 1 {name=l59 lab=inn}
C {lab_pin.sym} 1040 -60 0 1 {name=l60 lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -60 0 0 {name=MLN4 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -90 0 1 {name=l304 lab=lun}
C {lab_pin.sym} 1360 -60 0 0 {name=l305 lab=lun}
C {lab_pin.sym} 1400 -30 0 1 {name=l306 lab=inn}
C {lab_pin.sym} 1400 -60 0 1 {name=l307 lab=inn}
T {two units, body at U (deep n-well)} 990 -20 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=MDN W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l61 lab=inn}
C {lab_pin.sym} 680 120 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 720 150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=l64 lab=vss}
T {half unit, U at the state density} 670 160 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 120 0 0 {name=MLN3 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 90 0 1 {name=l65 lab=inn}
C {lab_pin.sym} 1000 120 0 0 {name=l66 lab=nbias_trim}
C {lab_pin.sym} 1040 150 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1040 120 0 1 {name=l68 lab=vss}
T {trim unit, returns I_T} 990 160 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -60 0 0 {name=MKN W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -90 0 1 {name=l69 lab=sense}
C {lab_pin.sym} 1160 -60 0 0 {name=l70 lab=lun}
C {lab_pin.sym} 1200 -30 0 1 {name=l71 lab=replica_inn}
C {lab_pin.sym} 1200 -60 0 1 {name=l72 lab=replica_inn}
T {unit, deep n-well, holds replica V_DS near U} 1150 -20 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 120 0 0 {name=MSN W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 90 0 1 {name=l73 lab=replica_inn}
C {lab_pin.sym} 1160 120 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 1200 150 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1200 120 0 1 {name=l76 lab=vss}
T {half-unit replica of the U diode} 1150 160 0 0 0.16 0.16 {}
T {Correction sink inn} 840 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 380 0 0 {name=MCN1 W=52 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 350 0 1 {name=l77 lab=inn}
C {lab_pin.sym} 840 380 0 0 {name=l78 lab=cm_ctrl}
C {lab_pin.sym} 880 410 0 1 {name=l79 lab=stack_inn1}
C {lab_pin.sym} 880 380 0 1 {name=l80 lab=vss}
T {2 in series, W/L 52/40, 2080 um2 for matching, short for phase} 830 420 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 480 0 0 {name=MCN2 W=52 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 450 0 1 {name=l81 lab=stack_inn1}
C {lab_pin.sym} 840 480 0 0 {name=l82 lab=cm_ctrl}
C {lab_pin.sym} 880 510 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 880 480 0 1 {name=l84 lab=vss}
T {Common-mode sense mirror} 360 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 380 0 0 {name=MW W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 350 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 320 380 0 0 {name=l90 lab=pbias_fixed}
C {lab_pin.sym} 360 410 0 1 {name=l91 lab=mirror_supply}
C {lab_pin.sym} 360 380 0 1 {name=l92 lab=vdda}
T {W/L 10, mV drop, opens in power-down} 310 420 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 520 0 0 {name=MM1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 490 0 1 {name=l93 lab=mirror_supply}
C {lab_pin.sym} 320 520 0 0 {name=l94 lab=sense}
C {lab_pin.sym} 360 550 0 1 {name=l95 lab=sense}
C {lab_pin.sym} 360 520 0 1 {name=l96 lab=mirror_supply}
T {8 in parallel, W 4 bin for low gds} 310 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 470 520 0 0 {name=MM2 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 490 0 1 {name=l97 lab=mirror_supply}
C {lab_pin.sym} 450 520 0 0 {name=l98 lab=sense}
C {lab_pin.sym} 490 550 0 1 {name=l99 lab=sense}
C {lab_pin.sym} 490 520 0 1 {name=l100 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MM3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l101 lab=mirror_supply}
C {lab_pin.sym} 580 520 0 0 {name=l102 lab=sense}
C {lab_pin.sym} 620 550 0 1 {name=l103 lab=sense}
C {lab_pin.sym} 620 520 0 1 {name=l104 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 730 520 0 0 {name=MM4 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 490 0 1 {name=l105 lab=mirror_supply}
C {lab_pin.sym} 710 520 0 0 {name=l106 lab=sense}
C {lab_pin.sym} 750 550 0 1 {name=l107 lab=sense}
C {lab_pin.sym} 750 520 0 1 {name=l108 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 340 640 0 0 {name=MM5 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 610 0 1 {name=l109 lab=mirror_supply}
C {lab_pin.sym} 320 640 0 0 {name=l110 lab=sense}
C {lab_pin.sym} 360 670 0 1 {name=l111 lab=cm_sense}
C {lab_pin.sym} 360 640 0 1 {name=l112 lab=mirror_supply}
T {1:1 copy} 310 680 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 470 640 0 0 {name=MM6 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 610 0 1 {name=l113 lab=mirror_supply}
C {lab_pin.sym} 450 640 0 0 {name=l114 lab=sense}
C {lab_pin.sym} 490 670 0 1 {name=l115 lab=cm_sense}
C {lab_pin.sym} 490 640 0 1 {name=l116 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 600 640 0 0 {name=MM7 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l117 lab=mirror_supply}
C {lab_pin.sym} 580 640 0 0 {name=l118 lab=sense}
C {lab_pin.sym} 620 670 0 1 {name=l119 lab=cm_sense}
C {lab_pin.sym} 620 640 0 1 {name=l120 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 730 640 0 0 {name=MM8 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 610 0 1 {name=l121 lab=mirror_supply}
C {lab_pin.sym} 710 640 0 0 {name=l122 lab=sense}
C {lab_pin.sym} 750 670 0 1 {name=l123 lab=cm_sense}
C {lab_pin.sym} 750 640 0 1 {name=l124 lab=mirror_supply}
C {sky130_fd_pr/nfet_01v8.sym} 340 780 0 0 {name=MU1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l125 lab=cm_sense}
C {lab_pin.sym} 320 780 0 0 {name=l126 lab=cm_sense}
C {lab_pin.sym} 360 810 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 360 780 0 1 {name=l128 lab=vss}
T {unit at U/4} 310 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 470 780 0 0 {name=MF1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 750 0 1 {name=lf1 lab=cm_sense}
C {lab_pin.sym} 450 780 0 0 {name=lf2 lab=nbias_fixed}
C {lab_pin.sym} 490 810 0 1 {name=lf3 lab=vss}
C {lab_pin.sym} 490 780 0 1 {name=lf4 lab=vss}
T {fixed unit, the pair takes U} 440 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MF2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=lf5 lab=cm_sense}
C {lab_pin.sym} 580 780 0 0 {name=lf6 lab=nbias_fixed}
C {lab_pin.sym} 620 810 0 1 {name=lf7 lab=vss}
C {lab_pin.sym} 620 780 0 1 {name=lf8 lab=vss}
T {so the diode swings twice} 570 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 730 780 0 0 {name=MU2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 750 0 1 {name=lu1 lab=cm_sense}
C {lab_pin.sym} 710 780 0 0 {name=lu2 lab=cm_sense}
C {lab_pin.sym} 750 810 0 1 {name=lu3 lab=vss}
C {lab_pin.sym} 750 780 0 1 {name=lu4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 780 0 0 {name=MU3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 750 0 1 {name=lu5 lab=cm_sense}
C {lab_pin.sym} 840 780 0 0 {name=lu6 lab=cm_sense}
C {lab_pin.sym} 880 810 0 1 {name=lu7 lab=vss}
C {lab_pin.sym} 880 780 0 1 {name=lu8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 990 780 0 0 {name=MU4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1010 750 0 1 {name=lu9 lab=cm_sense}
C {lab_pin.sym} 970 780 0 0 {name=lu10 lab=cm_sense}
C {lab_pin.sym} 1010 810 0 1 {name=lu11 lab=vss}
C {lab_pin.sym} 1010 780 0 1 {name=lu12 lab=vss}
T {4 units, V_GS at U/4, matched to the reference} 700 820 0 0 0.16 0.16 {}
T {Common-mode sense mirror, second half} 360 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1160 0 0 {name=MM9 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1130 0 1 {name=lm1 lab=mirror_supply}
C {lab_pin.sym} 320 1160 0 0 {name=lm2 lab=sense}
C {lab_pin.sym} 360 1190 0 1 {name=lm3 lab=sense}
C {lab_pin.sym} 360 1160 0 1 {name=lm4 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 470 1160 0 0 {name=MM10 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 1130 0 1 {name=lm5 lab=mirror_supply}
C {lab_pin.sym} 450 1160 0 0 {name=lm6 lab=sense}
C {lab_pin.sym} 490 1190 0 1 {name=lm7 lab=sense}
C {lab_pin.sym} 490 1160 0 1 {name=lm8 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 600 1160 0 0 {name=MM11 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1130 0 1 {name=lm9 lab=mirror_supply}
C {lab_pin.sym} 580 1160 0 0 {name=lm10 lab=sense}
C {lab_pin.sym} 620 1190 0 1 {name=lm11 lab=sense}
C {lab_pin.sym} 620 1160 0 1 {name=lm12 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 730 1160 0 0 {name=MM12 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 1130 0 1 {name=lm13 lab=mirror_supply}
C {lab_pin.sym} 710 1160 0 0 {name=lm14 lab=sense}
C {lab_pin.sym} 750 1190 0 1 {name=lm15 lab=sense}
C {lab_pin.sym} 750 1160 0 1 {name=lm16 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 340 1280 0 0 {name=MM13 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1250 0 1 {name=lm17 lab=mirror_supply}
C {lab_pin.sym} 320 1280 0 0 {name=lm18 lab=sense}
C {lab_pin.sym} 360 1310 0 1 {name=lm19 lab=cm_sense}
C {lab_pin.sym} 360 1280 0 1 {name=lm20 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 470 1280 0 0 {name=MM14 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 1250 0 1 {name=lm21 lab=mirror_supply}
C {lab_pin.sym} 450 1280 0 0 {name=lm22 lab=sense}
C {lab_pin.sym} 490 1310 0 1 {name=lm23 lab=cm_sense}
C {lab_pin.sym} 490 1280 0 1 {name=lm24 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 600 1280 0 0 {name=MM15 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1250 0 1 {name=lm25 lab=mirror_supply}
C {lab_pin.sym} 580 1280 0 0 {name=lm26 lab=sense}
C {lab_pin.sym} 620 1310 0 1 {name=lm27 lab=cm_sense}
C {lab_pin.sym} 620 1280 0 1 {name=lm28 lab=mirror_supply}
C {sky130_fd_pr/pfet_01v8.sym} 730 1280 0 0 {name=MM16 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 1250 0 1 {name=lm29 lab=mirror_supply}
C {lab_pin.sym} 710 1280 0 0 {name=lm30 lab=sense}
C {lab_pin.sym} 750 1310 0 1 {name=lm31 lab=cm_sense}
C {lab_pin.sym} 750 1280 0 1 {name=lm32 lab=mirror_supply}
T {8 a side, for the match of the copy} 310 1320 0 0 0.16 0.16 {}
T {Wire loads} 360 900 0 0 0.3 0.3 {}
C {capa.sym} 380 1000 0 0 {name=Cw1 m=1 value=30f}
C {lab_pin.sym} 380 970 0 1 {name=l133 lab=cm_ctrl}
C {lab_pin.sym} 380 1030 0 1 {name=l134 lab=vss}
C {capa.sym} 480 1000 0 0 {name=Cw2 m=1 value=60f}
C {lab_pin.sym} 480 970 0 1 {name=l135 lab=cm_sense}
C {lab_pin.sym} 480 1030 0 1 {name=l136 lab=vss}
C {capa.sym} 580 1000 0 0 {name=Cw3 m=1 value=40f}
C {lab_pin.sym} 580 970 0 1 {name=l137 lab=sense}
C {lab_pin.sym} 580 1030 0 1 {name=l138 lab=vss}
