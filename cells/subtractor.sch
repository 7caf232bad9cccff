v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -130 0 0 {name=C1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
T {Cs = 4 Cf, top plate on the inner node} -885 -95 0 0 0.2 0.2 {}
N -900 -160 -900 -200 {}
N -900 -100 -900 0 {}
N -1200 0 -900 0 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1220 60 0 0 {name=M3 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1200 60 0 1 {name=lM3 lab=VSS}
C {devices/lab_pin.sym} -1240 60 0 0 {name=gM3 lab=PH1}
T {bus switch, 0.9 kohm mid-scale at ss_cold} -1190 87 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1120 60 2 1 {name=M5 L=0.35 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1100 60 0 1 {name=lM5 lab=VDD}
C {devices/lab_pin.sym} -1140 60 0 0 {name=gM5 lab=PH1B}
T {wide p half flattens R over the input} -1090 87 0 0 0.2 0.2 {}
N -1200 0 -1200 30 {}
N -1200 90 -1200 120 {}
N -1100 0 -1100 30 {}
N -1100 90 -1100 120 {}
N -1400 120 -1100 120 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1020 60 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1000 60 0 1 {name=lM7 lab=VSS}
C {devices/lab_pin.sym} -1040 60 0 0 {name=gM7 lab=PH2}
T {tap switch, in the RA loop in AMP} -990 87 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -920 60 2 1 {name=M9 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -900 60 0 1 {name=lM9 lab=VDD}
C {devices/lab_pin.sym} -940 60 0 0 {name=gM9 lab=PH2B}
T {taps 14 and 18 sit near mid-rail} -890 87 0 0 0.2 0.2 {}
N -1000 0 -1000 30 {}
N -1000 90 -1000 160 {}
N -900 0 -900 30 {}
N -900 90 -900 160 {}
N -1400 160 -900 160 {}
N -900 -200 -320 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 -130 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 -130 0 1 {name=lM11 lab=VSS}
C {devices/lab_pin.sym} -600 -130 0 0 {name=gM11 lab=PH1E}
T {inner node to VCMI, charge is common mode} -550 -103 0 0 0.2 0.2 {}
N -560 -160 -560 -200 {}
N -560 -100 -560 -60 {}
C {devices/lab_pin.sym} -560 -60 0 1 {name=lvP lab=VCMI}
C {sky130_fd_pr/nfet_01v8.sym} -340 -130 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -130 0 1 {name=lM13 lab=VSS}
C {devices/lab_pin.sym} -360 -130 0 0 {name=gM13 lab=SEL}
T {W=1 keeps the junction on SUMP near 1 fF} -310 -103 0 0 0.2 0.2 {}
N -320 -160 -320 -200 {}
N -320 -100 -320 -40 {}
N -320 -40 -200 -40 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -130 0 1 {name=C2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
T {as C1} 885 -95 0 1 0.2 0.2 {}
N 900 -160 900 -200 {}
N 900 -100 900 0 {}
N 1200 0 900 0 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 60 0 1 {name=M4 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 60 0 0 {name=lM4 lab=VSS}
C {devices/lab_pin.sym} 1240 60 0 1 {name=gM4 lab=PH1}
T {as M3} 1190 87 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 60 2 0 {name=M6 L=0.35 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 60 0 0 {name=lM6 lab=VDD}
C {devices/lab_pin.sym} 1140 60 0 1 {name=gM6 lab=PH1B}
T {as M5} 1090 87 0 1 0.2 0.2 {}
N 1200 0 1200 30 {}
N 1200 90 1200 120 {}
N 1100 0 1100 30 {}
N 1100 90 1100 120 {}
N 1400 120 1100 120 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 60 0 1 {name=M8 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 60 0 0 {name=lM8 lab=VSS}
C {devices/lab_pin.sym} 1040 60 0 1 {name=gM8 lab=PH2}
T {as M7} 990 87 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 60 2 0 {name=M10 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 60 0 0 {name=lM10 lab=VDD}
C {devices/lab_pin.sym} 940 60 0 1 {name=gM10 lab=PH2B}
T {as M9} 890 87 0 1 0.2 0.2 {}
N 1000 0 1000 30 {}
N 1000 90 1000 160 {}
N 900 0 900 30 {}
N 900 90 900 160 {}
N 1400 160 900 160 {}
N 900 -200 320 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -130 0 1 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -130 0 0 {name=lM12 lab=VSS}
C {devices/lab_pin.sym} 600 -130 0 1 {name=gM12 lab=PH1E}
T {as M11} 550 -103 0 1 0.2 0.2 {}
N 560 -160 560 -200 {}
N 560 -100 560 -60 {}
C {devices/lab_pin.sym} 560 -60 0 0 {name=lvN lab=VCMI}
C {sky130_fd_pr/nfet_01v8.sym} 340 -130 0 1 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=lM14 lab=VSS}
C {devices/lab_pin.sym} 360 -130 0 1 {name=gM14 lab=SEL}
T {as M13} 310 -103 0 1 0.2 0.2 {}
N 320 -160 320 -200 {}
N 320 -100 320 -40 {}
N 320 -40 200 -40 {}
C {devices/iopin.sym} -1400 120 0 1 {name=p1 lab=BUSP}
C {devices/iopin.sym} 1400 120 0 0 {name=p2 lab=BUSN}
C {devices/iopin.sym} -1400 160 0 1 {name=p3 lab=TAPP}
C {devices/iopin.sym} 1400 160 0 0 {name=p4 lab=TAPN}
C {devices/iopin.sym} -1400 260 0 1 {name=p5 lab=VCMI}
C {devices/iopin.sym} -200 -40 0 0 {name=p6 lab=SUMP}
C {devices/iopin.sym} 200 -40 0 1 {name=p7 lab=SUMN}
C {devices/ipin.sym} -1400 300 0 0 {name=p8 lab=PH1E}
C {devices/ipin.sym} -1400 330 0 0 {name=p9 lab=PH1}
C {devices/ipin.sym} -1400 360 0 0 {name=p10 lab=PH1B}
C {devices/ipin.sym} -1400 390 0 0 {name=p11 lab=PH2}
C {devices/ipin.sym} -1400 420 0 0 {name=p12 lab=PH2B}
C {devices/ipin.sym} -1400 450 0 0 {name=p13 lab=SEL}
C {devices/iopin.sym} -1400 480 0 1 {name=p14 lab=VDD}
C {devices/iopin.sym} -1400 510 0 1 {name=p15 lab=VSS}
