v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT SWITCHES} -60 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=AP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PHREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TAPP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {lvt, no dead zone at 1.62 V} 100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 130 0 0 {name=M2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 160 0 1 {name=l5 lab=AP}
C {devices/lab_pin.sym} -20 130 0 0 {name=l6 lab=PHREFB}
C {devices/lab_pin.sym} 20 100 0 1 {name=l7 lab=TAPP}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 lab=VDD}
T {lvt at its minimum L} 100 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=AP}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=PHSIG}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=SIGP}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
T {minimum width for low SIG load} 100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 390 0 0 {name=M4 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 lab=AP}
C {devices/lab_pin.sym} -20 390 0 0 {name=l14 lab=PHSIGB}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 lab=SIGP}
C {devices/lab_pin.sym} 20 390 0 1 {name=l16 lab=VDD}
T {2x n width} 100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l17 lab=AN}
C {devices/lab_pin.sym} -20 520 0 0 {name=l18 lab=PHREF}
C {devices/lab_pin.sym} 20 550 0 1 {name=l19 lab=TAPN}
C {devices/lab_pin.sym} 20 520 0 1 {name=l20 lab=VSS}
T {as M1} 100 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 650 0 0 {name=M6 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 680 0 1 {name=l21 lab=AN}
C {devices/lab_pin.sym} -20 650 0 0 {name=l22 lab=PHREFB}
C {devices/lab_pin.sym} 20 620 0 1 {name=l23 lab=TAPN}
C {devices/lab_pin.sym} 20 650 0 1 {name=l24 lab=VDD}
T {as M2} 100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l25 lab=AN}
C {devices/lab_pin.sym} -20 780 0 0 {name=l26 lab=PHSIG}
C {devices/lab_pin.sym} 20 810 0 1 {name=l27 lab=SIGN}
C {devices/lab_pin.sym} 20 780 0 1 {name=l28 lab=VSS}
T {as M3} 100 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 910 0 0 {name=M8 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 940 0 1 {name=l29 lab=AN}
C {devices/lab_pin.sym} -20 910 0 0 {name=l30 lab=PHSIGB}
C {devices/lab_pin.sym} 20 880 0 1 {name=l31 lab=SIGN}
C {devices/lab_pin.sym} 20 910 0 1 {name=l32 lab=VDD}
T {as M4} 100 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=C1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l33 lab=GP}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l34 lab=AP}
T {49 fF for attenuation 0.8, top plate on gate} 100 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1170 0 0 {name=C2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1140 0 1 {name=l35 lab=GN}
C {devices/lab_pin.sym} 0 1200 0 1 {name=l36 lab=AN}
T {49 fF for attenuation 0.8, top plate on gate} 100 1160 0 0 0.2 0.2 {}
T {PREAMPLIFIER} 440 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l37 lab=DN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l38 lab=PHREFB}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l39 lab=GP}
C {devices/lab_pin.sym} 520 0 0 1 {name=l40 lab=VDD}
T {hvt so it opens before the tap switches} 600 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 130 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 520 160 0 1 {name=l41 lab=DP}
C {devices/lab_pin.sym} 480 130 0 0 {name=l42 lab=PHREFB}
C {devices/lab_pin.sym} 520 100 0 1 {name=l43 lab=GN}
C {devices/lab_pin.sym} 520 130 0 1 {name=l44 lab=VDD}
T {as M9, minimum size for low injection} 600 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 260 0 0 {name=M11 L=0.35 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 1 {name=l45 lab=DN}
C {devices/lab_pin.sym} 480 260 0 0 {name=l46 lab=GP}
C {devices/lab_pin.sym} 520 290 0 1 {name=l47 lab=TAIL}
C {devices/lab_pin.sym} 520 260 0 1 {name=l48 lab=VSS}
T {lvt for tail headroom at ss, small for low gate cap} 600 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 390 0 0 {name=M12 L=0.35 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 360 0 1 {name=l49 lab=DP}
C {devices/lab_pin.sym} 480 390 0 0 {name=l50 lab=GN}
C {devices/lab_pin.sym} 520 420 0 1 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 520 390 0 1 {name=l52 lab=VSS}
T {offset stored on C1 and C2} 600 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 520 0 0 {name=M13 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 1 {name=l53 lab=TAIL}
C {devices/lab_pin.sym} 480 520 0 0 {name=l54 lab=VB}
C {devices/lab_pin.sym} 520 550 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 520 520 0 1 {name=l56 lab=VSS}
T {2x the VB diode for 20 uA} 600 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 650 0 0 {name=R1 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 620 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 500 680 0 1 {name=l58 lab=DN}
C {devices/lab_pin.sym} 480 650 0 0 {name=l59 lab=VSS}
T {56 kohm, 0.55 V drop for gain near 7} 600 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 780 0 0 {name=R2 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 750 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 500 810 0 1 {name=l61 lab=DP}
C {devices/lab_pin.sym} 480 780 0 0 {name=l62 lab=VSS}
T {as R1} 600 770 0 0 0.2 0.2 {}
T {LATCH} 940 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l63 lab=ST}
C {devices/lab_pin.sym} 980 0 0 0 {name=l64 lab=STROBE}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l66 lab=VSS}
T {fast first discharge} 1100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 130 0 0 {name=M15 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l67 lab=XP}
C {devices/lab_pin.sym} 980 130 0 0 {name=l68 lab=DP}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l69 lab=ST}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l70 lab=VSS}
T {area for latch offset} 1100 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=M16 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l71 lab=XN}
C {devices/lab_pin.sym} 980 260 0 0 {name=l72 lab=DN}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l73 lab=ST}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l74 lab=VSS}
T {as M15} 1100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 390 0 0 {name=M17 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l75 lab=QN}
C {devices/lab_pin.sym} 980 390 0 0 {name=l76 lab=QP}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l77 lab=XP}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l78 lab=VSS}
T {long L for latch offset} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=M18 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l79 lab=QP}
C {devices/lab_pin.sym} 980 520 0 0 {name=l80 lab=QN}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l81 lab=XN}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l82 lab=VSS}
T {as M17} 1100 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 650 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 680 0 1 {name=l83 lab=QN}
C {devices/lab_pin.sym} 980 650 0 0 {name=l84 lab=QP}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l86 lab=VDD}
T {minimum size, low node cap} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 780 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 810 0 1 {name=l87 lab=QP}
C {devices/lab_pin.sym} 980 780 0 0 {name=l88 lab=QN}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l90 lab=VDD}
T {as M19} 1100 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 910 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 940 0 1 {name=l91 lab=QN}
C {devices/lab_pin.sym} 980 910 0 0 {name=l92 lab=STROBE}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1020 910 0 1 {name=l94 lab=VDD}
T {reset has 12 ns} 1100 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1040 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l95 lab=QP}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l96 lab=STROBE}
C {devices/lab_pin.sym} 1020 1010 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1020 1040 0 1 {name=l98 lab=VDD}
T {as M21} 1100 1030 0 0 0.2 0.2 {}
T {OUTPUT} 1440 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l99 lab=OUT}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l100 lab=QN}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l102 lab=VSS}
T {drives 20 fF} 1600 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 130 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l103 lab=OUT}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l104 lab=QN}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l106 lab=VDD}
T {2x n width} 1600 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l107 lab=OUTB}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l108 lab=QP}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l110 lab=VSS}
T {dummy, equal load on QP} 1600 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 390 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l111 lab=OUTB}
C {devices/lab_pin.sym} 1480 390 0 0 {name=l112 lab=QP}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l114 lab=VDD}
T {dummy} 1600 380 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 1940 -140 0 0 0.3 0.3 {}
C {devices/capa.sym} 2000 0 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l115 lab=GP}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l116 lab=VSS}
C {devices/capa.sym} 2000 130 0 0 {name=Cw2 m=1 value=2f}
C {devices/lab_pin.sym} 2000 100 0 1 {name=l117 lab=GN}
C {devices/lab_pin.sym} 2000 160 0 1 {name=l118 lab=VSS}
C {devices/capa.sym} 2000 260 0 0 {name=Cw3 m=1 value=2f}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l119 lab=DP}
C {devices/lab_pin.sym} 2000 290 0 1 {name=l120 lab=VSS}
C {devices/capa.sym} 2000 390 0 0 {name=Cw4 m=1 value=2f}
C {devices/lab_pin.sym} 2000 360 0 1 {name=l121 lab=DN}
C {devices/lab_pin.sym} 2000 420 0 1 {name=l122 lab=VSS}
C {devices/capa.sym} 2000 520 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} 2000 490 0 1 {name=l123 lab=QP}
C {devices/lab_pin.sym} 2000 550 0 1 {name=l124 lab=VSS}
C {devices/capa.sym} 2000 650 0 0 {name=Cw6 m=1 value=2f}
C {devices/lab_pin.sym} 2000 620 0 1 {name=l125 lab=QN}
C {devices/lab_pin.sym} 2000 680 0 1 {name=l126 lab=VSS}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=SIGP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=SIGN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=TAPP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=TAPN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=PHREF}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=PHREFB}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=PHSIG}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=PHSIGB}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=STROBE}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=OUT}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=VB}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
T {Cw1 to Cw6 are 2 fF wire estimates on high-impedance and fast nodes} 2000 -100 0 0 0.2 0.2 {}
