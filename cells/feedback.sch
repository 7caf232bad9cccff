v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -130 0 0 {name=C1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N -1100 -200 -760 -200 {}
N -760 -200 -760 -160 {}
N -760 -100 -760 -60 {}
N -760 -60 -760 100 {}
N -1100 100 -760 100 {}
N -760 -60 -240 -60 {}
T {Cf, top plate on summing node} -745 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -130 0 1 {name=C2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N 760 -200 1100 -200 {}
N 760 -200 760 -160 {}
N 760 -100 760 -60 {}
N 760 -60 760 100 {}
N 760 100 1100 100 {}
N 240 -60 760 -60 {}
T {Cf, top plate on summing node} 745 -95 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -100 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -1040 -100 0 0 {name=l2 lab=AMPB}
C {devices/lab_pin.sym} -1000 -20 0 1 {name=l3 lab=VCMI}
N -1000 -200 -1000 -130 {}
N -1000 -70 -1000 -20 {}
T {small, junction lowers beta} -990 -73 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -100 0 1 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 1040 -100 0 1 {name=l5 lab=AMPB}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l6 lab=VCMI}
N 1000 -200 1000 -130 {}
N 1000 -70 1000 -20 {}
T {small, junction lowers beta} 990 -73 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 0 0 0 {name=M3N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -140 0 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 0 0 0 {name=l8 lab=AMPB}
N -240 -60 -240 -30 {}
N -240 -30 -140 -30 {}
N -140 -30 140 -30 {}
N -140 30 140 30 {}
N 140 30 240 30 {}
N 240 30 240 -60 {}
T {output short, 0.6 pF in 1 ns} -73 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 2 0 {name=M3P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 0 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 1 {name=l10 lab=AMP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 0 0 0 {name=M4N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -560 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -600 0 0 0 {name=l12 lab=AMPB}
C {devices/lab_pin.sym} -560 60 0 0 {name=l13 lab=VCM}
N -560 -60 -560 -30 {}
N -560 30 -560 60 {}
N -560 60 -360 60 {}
T {output CM to VCM in reset} -550 27 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 0 2 1 {name=M4P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -360 0 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -400 0 0 0 {name=l15 lab=AMP}
N -360 -60 -360 -30 {}
N -360 30 -360 60 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 0 0 1 {name=M5N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 0 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 600 0 0 1 {name=l17 lab=AMPB}
C {devices/lab_pin.sym} 560 60 0 1 {name=l18 lab=VCM}
N 560 -60 560 -30 {}
N 560 30 560 60 {}
N 360 60 560 60 {}
T {output CM to VCM in reset} 550 27 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 0 2 0 {name=M5P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 0 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 1 {name=l20 lab=AMP}
N 360 -60 360 -30 {}
N 360 30 360 60 {}
C {devices/iopin.sym} -1100 -200 0 1 {name=p1 lab=SUMP}
C {devices/iopin.sym} 1100 -200 0 0 {name=p2 lab=SUMN}
C {devices/iopin.sym} -1100 100 0 1 {name=p3 lab=OUTP}
C {devices/iopin.sym} 1100 100 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -1100 200 0 0 {name=p5 lab=VCMI}
C {devices/ipin.sym} -1100 240 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} -1100 280 0 0 {name=p7 lab=AMP}
C {devices/ipin.sym} -1100 320 0 0 {name=p8 lab=AMPB}
C {devices/iopin.sym} -1100 360 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} -1100 400 0 1 {name=p10 lab=VSS}
