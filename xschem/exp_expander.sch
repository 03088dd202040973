v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {exp_expander.sch  log-domain output expander} 0 -260 0 0 0.5 0.5 {}
T {Ports} -400 -180 0 0 0.35 0.35 {}
C {iopin.sym} -340 -120 0 0 {name=p1 lab=vss}
C {ipin.sym} -340 -80 0 0 {name=p2 lab=casc}
C {ipin.sym} -340 -40 0 0 {name=p3 lab=xp}
C {ipin.sym} -340 0 0 0 {name=p4 lab=xn}
C {opin.sym} -340 40 0 0 {name=p5 lab=outp}
C {opin.sym} -340 80 0 0 {name=p6 lab=outn}
T {Output outp} 0 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 40 0 0 {name=Mcp W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 10 2 1 {name=l7 lab=outp}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=casc}
C {lab_pin.sym} 60 70 2 1 {name=l9 lab=dp}
C {lab_pin.sym} 60 40 2 1 {name=l10 lab=vss}
T {cascode, W=1 L=20} 120 32 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 200 0 0 {name=Mop W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 170 2 1 {name=l11 lab=dp}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=xp}
C {lab_pin.sym} 60 230 2 1 {name=l13 lab=vss}
C {lab_pin.sym} 60 200 2 1 {name=l14 lab=vss}
T {unit, sinks the state current} 120 192 0 0 0.16 0.16 {}
T {Output outn} 600 -60 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 40 0 0 {name=Mcn W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 10 2 1 {name=l15 lab=outn}
C {lab_pin.sym} 620 40 0 0 {name=l16 lab=casc}
C {lab_pin.sym} 660 70 2 1 {name=l17 lab=dn}
C {lab_pin.sym} 660 40 2 1 {name=l18 lab=vss}
T {cascode, W=1 L=20} 720 32 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=Mon W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 2 1 {name=l19 lab=dn}
C {lab_pin.sym} 620 200 0 0 {name=l20 lab=xn}
C {lab_pin.sym} 660 230 2 1 {name=l21 lab=vss}
C {lab_pin.sym} 660 200 2 1 {name=l22 lab=vss}
T {unit, sinks the state current} 720 192 0 0 0.16 0.16 {}
T {The cascode drops about two V_GS from casc,} 0 320 0 0 0.2 0.2 {}
T {so the output device runs at the V_DS of the compressor diode.} 0 350 0 0 0.2 0.2 {}
T {Wire loads} 1280 -60 0 0 0.35 0.35 {}
C {capa.sym} 1340 40 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1340 10 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1340 70 0 0 {name=l24 lab=vss}
C {capa.sym} 1500 40 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 10 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1500 70 0 0 {name=l26 lab=vss}
C {capa.sym} 1660 40 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1660 10 0 0 {name=l27 lab=casc}
C {lab_pin.sym} 1660 70 0 0 {name=l28 lab=vss}
