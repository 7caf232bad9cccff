v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=12 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W=12, under 100 ohm at ss_cold with the boost} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=PH1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VOUT}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {plain gate pulls the bus toward VIN before the boost} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=PH1B}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=VOUT}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {p half for the top of the range} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=DELAY1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=PH1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {weak stage into C2 sets the boost delay} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=DELAY1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=PH1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {as M4} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l21 lab=DELAY1}
C {devices/lab_pin.sym} 0 290 0 1 {name=l22 lab=VSS}
T {delay load} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=M6 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 1 {name=l23 lab=DELAY2}
C {devices/lab_pin.sym} 380 260 0 0 {name=l24 lab=DELAY1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 420 260 0 1 {name=l26 lab=VDD}
T {weak stage into C3} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=M7 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l27 lab=DELAY2}
C {devices/lab_pin.sym} 780 260 0 0 {name=l28 lab=DELAY1}
C {devices/lab_pin.sym} 820 290 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 820 260 0 1 {name=l30 lab=VSS}
T {as M6} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=C3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l31 lab=DELAY2}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l32 lab=VSS}
T {delay load} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l33 lab=HOLD}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l34 lab=PH1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l36 lab=VDD}
T {NAND so only the rising edge waits} 1660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l37 lab=HOLD}
C {devices/lab_pin.sym} -20 520 0 0 {name=l38 lab=DELAY2}
C {devices/lab_pin.sym} 20 490 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l40 lab=VDD}
T {small NAND, loads only M12 and M13} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=l41 lab=HOLD}
C {devices/lab_pin.sym} 380 520 0 0 {name=l42 lab=DELAY2}
C {devices/lab_pin.sym} 420 550 0 1 {name=l43 lab=STACK}
C {devices/lab_pin.sym} 420 520 0 1 {name=l44 lab=VSS}
T {stacked pair of the NAND} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 1 {name=l45 lab=STACK}
C {devices/lab_pin.sym} 780 520 0 0 {name=l46 lab=PH1}
C {devices/lab_pin.sym} 820 550 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 520 0 1 {name=l48 lab=VSS}
T {stacked pair of the NAND} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l49 lab=BOOST}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l50 lab=HOLD}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l52 lab=VDD}
T {drives the boost pull-up gates} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l53 lab=BOOST}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l54 lab=HOLD}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l56 lab=VSS}
T {half of M12} 1660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l57 lab=LATE}
C {devices/lab_pin.sym} -20 780 0 0 {name=l58 lab=BOOST}
C {devices/lab_pin.sym} 20 750 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 20 780 0 1 {name=l60 lab=VDD}
T {HOLD a stage later} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l61 lab=LATE}
C {devices/lab_pin.sym} 380 780 0 0 {name=l62 lab=BOOST}
C {devices/lab_pin.sym} 420 810 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 420 780 0 1 {name=l64 lab=VSS}
T {minimum, LATE falls slowly into C4} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 780 0 0 {name=C4 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 750 0 1 {name=l65 lab=LATE}
C {devices/lab_pin.sym} 800 810 0 1 {name=l66 lab=VSS}
T {LATE trails HOLD so GATE charges first} 860 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 780 0 0 {name=C1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l67 lab=TOP}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l68 lab=BOTTOM}
T {10 units keep the boost at 92 to 94 percent of VDD} 1260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l69 lab=TOP}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l70 lab=GATE}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l72 lab=TOP}
T {recharges C1, well on TOP} 1660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l73 lab=BOTTOM}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l74 lab=HOLD}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l76 lab=VSS}
T {grounds C1 bottom in hold} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 1 {name=l77 lab=BOTTOM}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l78 lab=LATE}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 420 1040 0 1 {name=l80 lab=VSS}
T {keeps C1 bottom down while GATE charges} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l81 lab=GATE}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l82 lab=PGATE}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l83 lab=TOP}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l84 lab=TOP}
T {connects C1 to the gate} 860 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l85 lab=BOTTOM}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l86 lab=GATE}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l87 lab=VIN}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l88 lab=VSS}
T {lifts C1 bottom to VIN} 1260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l89 lab=PGATE}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l90 lab=BOOST}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l92 lab=VDD}
T {turns M16 off in hold} 1660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l93 lab=PGATE}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l94 lab=BOOST}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l95 lab=BOTTOM}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l96 lab=VSS}
T {starts M16 at track} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l97 lab=PGATE}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l98 lab=GATE}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l99 lab=BOTTOM}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l100 lab=VSS}
T {holds M16 on at high VIN} 460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l101 lab=GATE}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l103 lab=CASCODE}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l104 lab=VSS}
T {cascode keeps M22 under VDD} 860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l105 lab=CASCODE}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l106 lab=HOLD}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l107 lab=STACK2}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l108 lab=VSS}
T {gate pull-down, after C1 bottom} 1260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l109 lab=STACK2}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l110 lab=LATE}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l112 lab=VSS}
T {as M22} 1660 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1560 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l113 lab=GATE}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l114 lab=VSS}
T {wire estimate} 60 1600 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1560 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l115 lab=TOP}
C {devices/lab_pin.sym} 400 1590 0 1 {name=l116 lab=VSS}
T {wire estimate} 460 1600 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1560 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l117 lab=PGATE}
C {devices/lab_pin.sym} 800 1590 0 1 {name=l118 lab=VSS}
T {wire estimate} 860 1600 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=PH1}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=PH1B}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
