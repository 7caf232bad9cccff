v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -130 0 0 {name=C1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
T {Cf, top plate on the summing node} -745 -95 0 0 0.2 0.2 {}
N -1100 -200 -760 -200 {}
N -760 -200 -760 -160 {}
N -760 -100 -760 -60 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -100 0 1 {name=bM1 lab=VSS}
C {devices/lab_pin.sym} -1040 -100 0 0 {name=gM1 lab=AMPB}
T {small, its junction lowers beta} -990 -73 0 0 0.2 0.2 {}
N -1000 -200 -1000 -130 {}
N -1000 -70 -1000 -20 {}
C {devices/lab_pin.sym} -1000 -20 0 1 {name=v1 lab=VCMI}
N -900 -60 -360 -60 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -920 20 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -900 20 0 1 {name=bM3 lab=VSS}
C {devices/lab_pin.sym} -940 20 0 0 {name=gM3 lab=AMPS}
T {Cf onto the output in AMP, in the loop} -890 47 0 0 0.2 0.2 {}
N -900 -60 -900 -10 {}
N -900 50 -900 100 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -820 20 2 1 {name=M5 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -800 20 0 1 {name=bM5 lab=VDD}
C {devices/lab_pin.sym} -840 20 0 0 {name=gM5 lab=AMPSB}
T {2.5 kohm at 0.9 V at ss_cold} -790 47 0 0 0.2 0.2 {}
N -800 -60 -800 -10 {}
N -800 50 -800 100 {}
N -1100 100 -800 100 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -560 0 0 1 {name=bM7 lab=VSS}
C {devices/lab_pin.sym} -600 0 0 0 {name=gM7 lab=AMPB}
T {Cf output plate to VCM in reset} -550 27 0 0 0.2 0.2 {}
N -560 -60 -560 -30 {}
N -560 30 -560 60 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 0 2 1 {name=M9 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -360 0 0 1 {name=bM9 lab=VDD}
C {devices/lab_pin.sym} -400 0 0 0 {name=gM9 lab=AMP}
N -360 -60 -360 -30 {}
N -360 30 -360 60 {}
N -560 60 -360 60 {}
C {devices/lab_pin.sym} -560 60 0 1 {name=c1 lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -130 0 1 {name=C2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
T {as C1} 745 -95 0 1 0.2 0.2 {}
N 1100 -200 760 -200 {}
N 760 -200 760 -160 {}
N 760 -100 760 -60 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -100 0 1 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=bM2 lab=VSS}
C {devices/lab_pin.sym} 1040 -100 0 1 {name=gM2 lab=AMPB}
T {as M1} 990 -73 0 1 0.2 0.2 {}
N 1000 -200 1000 -130 {}
N 1000 -70 1000 -20 {}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=v2 lab=VCMI}
N 900 -60 360 -60 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 20 0 1 {name=M4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 20 0 0 {name=bM4 lab=VSS}
C {devices/lab_pin.sym} 940 20 0 1 {name=gM4 lab=AMPS}
T {as M3} 890 47 0 1 0.2 0.2 {}
N 900 -60 900 -10 {}
N 900 50 900 100 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 20 2 0 {name=M6 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 20 0 0 {name=bM6 lab=VDD}
C {devices/lab_pin.sym} 840 20 0 1 {name=gM6 lab=AMPSB}
T {as M5} 790 47 0 1 0.2 0.2 {}
N 800 -60 800 -10 {}
N 800 50 800 100 {}
N 1100 100 800 100 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 0 0 1 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 0 0 0 {name=bM8 lab=VSS}
C {devices/lab_pin.sym} 600 0 0 1 {name=gM8 lab=AMPB}
T {as M7} 550 27 0 1 0.2 0.2 {}
N 560 -60 560 -30 {}
N 560 30 560 60 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 0 2 0 {name=M10 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 0 0 0 {name=bM10 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 1 {name=gM10 lab=AMP}
N 360 -60 360 -30 {}
N 360 30 360 60 {}
N 560 60 360 60 {}
C {devices/lab_pin.sym} 560 60 0 0 {name=c2 lab=VCM}
C {devices/iopin.sym} -1100 -200 0 1 {name=p1 lab=SUMP}
C {devices/iopin.sym} 1100 -200 0 0 {name=p2 lab=SUMN}
C {devices/iopin.sym} -1100 100 0 1 {name=p3 lab=OUTP}
C {devices/iopin.sym} 1100 100 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -1100 200 0 0 {name=p5 lab=VCMI}
C {devices/ipin.sym} -1100 240 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} -1100 280 0 0 {name=p7 lab=AMP}
C {devices/ipin.sym} -1100 320 0 0 {name=p8 lab=AMPB}
C {devices/ipin.sym} -1100 360 0 0 {name=p9 lab=AMPS}
C {devices/ipin.sym} -1100 400 0 0 {name=p10 lab=AMPSB}
C {devices/iopin.sym} -1100 440 0 1 {name=p11 lab=VDD}
C {devices/iopin.sym} -1100 480 0 1 {name=p12 lab=VSS}
