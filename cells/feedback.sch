v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=SUMP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=OUTP}
T {Cf, top plate on summing node} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=SUMN}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=OUTN}
T {Cf, top plate on summing node} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 lab=SUMP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=AMPB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 lab=VCMI}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 lab=VSS}
T {small, junction lowers beta} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=SUMN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=AMPB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=VCMI}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {small, junction lowers beta} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M3N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=AMPB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 lab=OUTN}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=VSS}
T {output short, 0.6 pF in 1 ns} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M3P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=AMP}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l19 lab=OUTN}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M4N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=AMPB}
C {devices/lab_pin.sym} 20 280 0 1 {name=l23 lab=VCM}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 lab=VSS}
T {output CM to VCM in reset} 50 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=M4P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 280 0 1 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 380 250 0 0 {name=l26 lab=AMP}
C {devices/lab_pin.sym} 420 220 0 1 {name=l27 lab=VCM}
C {devices/lab_pin.sym} 420 250 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M5N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 780 250 0 0 {name=l30 lab=AMPB}
C {devices/lab_pin.sym} 820 280 0 1 {name=l31 lab=VCM}
C {devices/lab_pin.sym} 820 250 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=M5P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l34 lab=AMP}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l35 lab=VCM}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l36 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=SUMP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=SUMN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VCMI}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=AMP}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=AMPB}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
