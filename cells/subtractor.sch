v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -130 0 0 {name=C1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
N -1100 -200 -1100 -160 {}
N -1100 -100 -1100 -40 {}
N -1300 -40 -1100 -40 {}
T {Cs = 4 Cf, top plate inner for beta} -1085 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 -130 0 0 {name=C2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
N -840 -200 -840 -160 {}
N -840 -100 -840 0 {}
T {Cr, matches Cs} -825 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -130 0 1 {name=C3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
N 1100 -200 1100 -160 {}
N 1100 -100 1100 -40 {}
N 1100 -40 1300 -40 {}
T {as C1} 1085 -95 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -130 0 1 {name=C4 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
N 840 -200 840 -160 {}
N 840 -100 840 0 {}
T {as C2} 825 -95 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 -130 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 -130 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -600 -130 0 0 {name=l2 lab=PH1E}
C {devices/lab_pin.sym} -560 -60 0 1 {name=l3 lab=VCMI}
N -560 -200 -560 -160 {}
N -560 -100 -560 -60 {}
T {400 fF to VCMI in 0.3 ns} -550 -103 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -130 0 1 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -130 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l5 lab=PH1E}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l6 lab=VCMI}
N 560 -200 560 -160 {}
N 560 -100 560 -60 {}
T {as M1} 550 -103 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -860 60 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -840 60 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -880 60 0 0 {name=l8 lab=PH1}
N -840 0 -840 30 {}
N -840 90 -840 120 {}
T {low Vt for the middle taps at 1.62 V} -830 87 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1060 60 2 1 {name=M4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1040 60 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -1080 60 0 0 {name=l10 lab=PH1B}
N -1040 0 -1040 30 {}
N -1040 90 -1040 120 {}
N -1300 120 -840 120 {}
N -1040 0 -240 0 {}
T {minimum L of the low-Vt pfet} -1030 87 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 60 0 1 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 60 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 880 60 0 1 {name=l12 lab=PH1}
N 840 0 840 30 {}
N 840 90 840 120 {}
T {as M3} 830 87 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 60 2 0 {name=M6 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 60 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1080 60 0 1 {name=l14 lab=PH1B}
N 1040 0 1040 30 {}
N 1040 90 1040 120 {}
N 840 120 1300 120 {}
N 240 0 1040 0 {}
T {as M4} 1030 87 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 60 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -140 60 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -180 60 0 0 {name=l16 lab=AMP}
N -240 0 -240 30 {}
N -240 30 -140 30 {}
N -140 30 140 30 {}
N -140 90 140 90 {}
N 140 90 240 90 {}
N 240 90 240 0 {}
T {Cr short sits at 0.9 V, low Vt for 1.62 V} -130 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 60 2 0 {name=M8 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 60 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 180 60 0 1 {name=l18 lab=AMPB}
T {twice M7 for equal drive} 130 115 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 -130 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -360 -130 0 0 {name=l20 lab=SEL}
N -320 -200 -320 -160 {}
N -320 -100 -320 -40 {}
N -320 -40 -200 -40 {}
N -1100 -200 -320 -200 {}
T {W=1 keeps the junction on SUMP near 1 fF} -310 -103 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -130 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l22 lab=SEL}
N 320 -200 320 -160 {}
N 320 -100 320 -40 {}
N 200 -40 320 -40 {}
N 320 -200 1100 -200 {}
T {as M9} 310 -103 0 1 0.2 0.2 {}
C {devices/iopin.sym} -1300 -40 0 1 {name=p1 lab=BUSP}
C {devices/iopin.sym} 1300 -40 0 0 {name=p2 lab=BUSN}
C {devices/iopin.sym} 1300 120 0 0 {name=p3 lab=TAPP}
C {devices/iopin.sym} -1300 120 0 1 {name=p4 lab=TAPN}
C {devices/iopin.sym} -1300 220 0 1 {name=p5 lab=VCMI}
C {devices/iopin.sym} -200 -40 0 0 {name=p6 lab=SUMP}
C {devices/iopin.sym} 200 -40 0 1 {name=p7 lab=SUMN}
C {devices/ipin.sym} -1300 260 0 0 {name=p8 lab=PH1E}
C {devices/ipin.sym} -1300 290 0 0 {name=p9 lab=PH1EB}
C {devices/ipin.sym} -1300 320 0 0 {name=p10 lab=PH1}
C {devices/ipin.sym} -1300 350 0 0 {name=p11 lab=PH1B}
C {devices/ipin.sym} -1300 380 0 0 {name=p12 lab=AMP}
C {devices/ipin.sym} -1300 410 0 0 {name=p13 lab=AMPB}
C {devices/ipin.sym} -1300 440 0 0 {name=p14 lab=SEL}
C {devices/ipin.sym} -1300 470 0 0 {name=p15 lab=SELB}
C {devices/iopin.sym} -1300 500 0 1 {name=p16 lab=VDD}
C {devices/iopin.sym} -1300 530 0 1 {name=p17 lab=VSS}
