v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_line_delay.sch  RC lag of the trimmed source line} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -20 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -20 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -140 0 0 {name=p3 lab=pbias_dac}
C {opin.sym} -20 -110 0 0 {name=p4 lab=pbias_trim}
T {Series poly, 10 segments of res_high_po_0p35} 200 -260 0 0 0.4 0.4 {}
T {When fast falls the E- mirror outputs of the integrators lag by two mirror stages. The sources take} 200 -230 0 0 0.22 0.22 {}
T {the DAC diode's line through this RC, so the charge that they hold back matches the mirrors'.} 200 -205 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 -80 0 0 {name=R1 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -110 0 1 {name=l1 lab=r1}
C {lab_pin.sym} 240 -50 0 1 {name=l2 lab=pbias_dac}
C {lab_pin.sym} 220 -80 0 0 {name=l3 lab=vss}
T {254 um each, the reference resistor's segment, 2.5 MOhm in all} 270 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 -80 0 0 {name=R2 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 340 -110 0 1 {name=l4 lab=r2}
C {lab_pin.sym} 340 -50 0 1 {name=l5 lab=r1}
C {lab_pin.sym} 320 -80 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -80 0 0 {name=R3 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -110 0 1 {name=l7 lab=r3}
C {lab_pin.sym} 440 -50 0 1 {name=l8 lab=r2}
C {lab_pin.sym} 420 -80 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 -80 0 0 {name=R4 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 540 -110 0 1 {name=l10 lab=r4}
C {lab_pin.sym} 540 -50 0 1 {name=l11 lab=r3}
C {lab_pin.sym} 520 -80 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -80 0 0 {name=R5 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -110 0 1 {name=l13 lab=r5}
C {lab_pin.sym} 640 -50 0 1 {name=l14 lab=r4}
C {lab_pin.sym} 620 -80 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -80 0 0 {name=R6 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 740 -110 0 1 {name=l16 lab=r6}
C {lab_pin.sym} 740 -50 0 1 {name=l17 lab=r5}
C {lab_pin.sym} 720 -80 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -80 0 0 {name=R7 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -110 0 1 {name=l19 lab=r7}
C {lab_pin.sym} 840 -50 0 1 {name=l20 lab=r6}
C {lab_pin.sym} 820 -80 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 -80 0 0 {name=R8 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -110 0 1 {name=l22 lab=r8}
C {lab_pin.sym} 940 -50 0 1 {name=l23 lab=r7}
C {lab_pin.sym} 920 -80 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -80 0 0 {name=R9 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -110 0 1 {name=l25 lab=r9}
C {lab_pin.sym} 1040 -50 0 1 {name=l26 lab=r8}
C {lab_pin.sym} 1020 -80 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 -80 0 0 {name=R10 L=254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -110 0 1 {name=l28 lab=pbias_trim}
C {lab_pin.sym} 1140 -50 0 1 {name=l29 lab=r9}
C {lab_pin.sym} 1120 -80 0 0 {name=l30 lab=vss}
T {Line capacitor} 200 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l31 lab=pbias_trim}
C {lab_pin.sym} 240 230 0 0 {name=l32 lab=vdda}
T {1.0 pF to VDDA, holds V_SG. With the line's gates the lag is 6 to 10 us,} 330 192 0 0 0.2 0.2 {}
T {about that of the E- mirror outputs} 330 212 0 0 0.2 0.2 {}
