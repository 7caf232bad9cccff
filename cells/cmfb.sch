v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1120 -430 0 0 {name=C1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N -1120 -460 -1120 -500 {}
N -1120 -400 -1120 -360 {}
N -1320 -360 -920 -360 {}
N -920 -360 -720 -360 {}
T {sense, one unit} -1105 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -430 0 1 {name=C2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N 1120 -500 1120 -460 {}
N 1120 -360 1120 -400 {}
N 920 -360 1320 -360 {}
N 720 -360 920 -360 {}
T {sense, one unit} 1105 -395 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -520 -230 0 0 {name=C3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
N -520 -260 -520 -300 {}
N -520 -200 -520 -170 {}
T {refresh, 2x sense for fast start} -505 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -230 0 1 {name=C4 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
N 520 -300 520 -260 {}
N 520 -170 520 -200 {}
T {refresh, 2x sense for fast start} 505 -195 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -940 -80 0 0 {name=M1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -920 -80 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -960 -80 0 0 {name=l2 lab=AMPB}
N -920 -170 -920 -110 {}
N -920 -50 -920 -20 {}
N -920 -20 -720 -20 {}
C {devices/lab_pin.sym} -920 -20 0 0 {name=l3 lab=VCM}
T {refresh to VCM in reset} -910 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 -80 2 1 {name=M1P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -720 -80 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -760 -80 0 0 {name=l5 lab=AMP}
N -720 -170 -720 -110 {}
N -720 -50 -720 -20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -80 0 1 {name=M2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 960 -80 0 1 {name=l7 lab=AMPB}
N 920 -110 920 -170 {}
N 920 -20 920 -50 {}
N 720 -20 920 -20 {}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l8 lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -80 2 0 {name=M2P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 760 -80 0 1 {name=l10 lab=AMP}
N 720 -110 720 -170 {}
N 720 -20 720 -50 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -80 0 0 {name=M3N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -300 -80 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -340 -80 0 0 {name=l12 lab=AMPB}
N -300 -300 -300 -110 {}
N -300 -50 -300 -20 {}
N -300 -20 -100 -20 {}
C {devices/lab_pin.sym} -300 -20 0 0 {name=l13 lab=VBCM}
T {refresh to nominal CMC} -290 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -80 2 1 {name=M3P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -100 -80 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -140 -80 0 0 {name=l15 lab=AMP}
N -100 -300 -100 -110 {}
N -100 -50 -100 -20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -80 0 1 {name=M4N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 340 -80 0 1 {name=l17 lab=AMPB}
N 300 -110 300 -300 {}
N 300 -20 300 -50 {}
N 100 -20 300 -20 {}
C {devices/lab_pin.sym} 300 -20 0 1 {name=l18 lab=VBCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -80 2 0 {name=M4P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l20 lab=AMP}
N 100 -110 100 -300 {}
N 100 -20 100 -50 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -940 -300 2 1 {name=M5N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -920 -300 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -960 -300 0 0 {name=l22 lab=AMP}
N -920 -360 -920 -330 {}
N -920 -270 -920 -170 {}
N -920 -170 -520 -170 {}
T {lvt pair, conducts at mid-rail
at 1.62 V cold} -910 -273 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 -300 0 0 {name=M5P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -720 -300 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} -760 -300 0 0 {name=l24 lab=AMPB}
N -720 -360 -720 -330 {}
N -720 -270 -720 -170 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -300 2 0 {name=M6N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l26 lab=AMP}
N 920 -330 920 -360 {}
N 920 -170 920 -270 {}
N 520 -170 920 -170 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -300 0 1 {name=M6P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l28 lab=AMPB}
N 720 -330 720 -360 {}
N 720 -170 720 -270 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -390 2 1 {name=M7N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -300 -390 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} -340 -390 0 0 {name=l30 lab=AMP}
N -300 -500 -300 -420 {}
N -300 -360 -300 -300 {}
N -520 -300 -100 -300 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -390 0 0 {name=M7P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -100 -390 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} -140 -390 0 0 {name=l32 lab=AMPB}
N -100 -500 -100 -420 {}
N -100 -360 -100 -300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -390 2 0 {name=M8N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -390 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 340 -390 0 1 {name=l34 lab=AMP}
N 300 -420 300 -500 {}
N 300 -300 300 -360 {}
N 100 -300 520 -300 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -390 0 1 {name=M8P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -390 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 140 -390 0 1 {name=l36 lab=AMPB}
N 100 -420 100 -500 {}
N 100 -300 100 -360 {}
N -1120 -500 1120 -500 {}
N 0 -540 0 -500 {}
C {devices/ipin.sym} -1320 -360 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} 1320 -360 0 1 {name=p2 lab=OUTN}
C {devices/ipin.sym} -1320 100 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} 0 -540 0 0 {name=p4 lab=CMC}
C {devices/ipin.sym} -1320 130 0 0 {name=p5 lab=AMP}
C {devices/ipin.sym} -1320 160 0 0 {name=p6 lab=AMPB}
C {devices/iopin.sym} -1320 190 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -1320 220 0 1 {name=p8 lab=VSS}
C {devices/ipin.sym} -1320 250 0 0 {name=p9 lab=VBCM}
