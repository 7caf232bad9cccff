v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=INNERP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=BUSP}
T {Cs = 4 Cf, top plate inner for beta} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 lab=INNERP}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 lab=REFP}
T {Cr, matches Cs} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l5 lab=INNERN}
C {devices/lab_pin.sym} 800 30 0 1 {name=l6 lab=BUSN}
T {as C1} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C4 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l7 lab=INNERN}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l8 lab=REFN}
T {as C2} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=INNERP}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=PH1E}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=VCMI}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
T {400 fF to VCMI in 0.3 ns} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l13 lab=INNERN}
C {devices/lab_pin.sym} 380 260 0 0 {name=l14 lab=PH1E}
C {devices/lab_pin.sym} 420 290 0 1 {name=l15 lab=VCMI}
C {devices/lab_pin.sym} 420 260 0 1 {name=l16 lab=VSS}
T {as M1} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 260 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l17 lab=REFP}
C {devices/lab_pin.sym} 780 260 0 0 {name=l18 lab=PH1}
C {devices/lab_pin.sym} 820 290 0 1 {name=l19 lab=TAPN}
C {devices/lab_pin.sym} 820 260 0 1 {name=l20 lab=VSS}
T {low Vt for the middle taps at 1.62 V} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 260 0 0 {name=M4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l21 lab=REFP}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l22 lab=PH1B}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l23 lab=TAPN}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l24 lab=VDD}
T {minimum L of the low-Vt pfet} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l25 lab=REFN}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 lab=PH1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l27 lab=TAPP}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 lab=VSS}
T {as M3} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 520 0 0 {name=M6 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 550 0 1 {name=l29 lab=REFN}
C {devices/lab_pin.sym} 380 520 0 0 {name=l30 lab=PH1B}
C {devices/lab_pin.sym} 420 490 0 1 {name=l31 lab=TAPP}
C {devices/lab_pin.sym} 420 520 0 1 {name=l32 lab=VDD}
T {as M4} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 520 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 1 {name=l33 lab=REFP}
C {devices/lab_pin.sym} 780 520 0 0 {name=l34 lab=AMP}
C {devices/lab_pin.sym} 820 550 0 1 {name=l35 lab=REFN}
C {devices/lab_pin.sym} 820 520 0 1 {name=l36 lab=VSS}
T {Cr short sits at 0.9 V, low Vt for 1.62 V} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 520 0 0 {name=M8 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l37 lab=REFP}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l38 lab=AMPB}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l39 lab=REFN}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l40 lab=VDD}
T {twice M7 for equal drive} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l41 lab=INNERP}
C {devices/lab_pin.sym} -20 780 0 0 {name=l42 lab=SEL}
C {devices/lab_pin.sym} 20 810 0 1 {name=l43 lab=SUMP}
C {devices/lab_pin.sym} 20 780 0 1 {name=l44 lab=VSS}
T {W=1 keeps the junction on SUMP near 1 fF} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l45 lab=INNERN}
C {devices/lab_pin.sym} 380 780 0 0 {name=l46 lab=SEL}
C {devices/lab_pin.sym} 420 810 0 1 {name=l47 lab=SUMN}
C {devices/lab_pin.sym} 420 780 0 1 {name=l48 lab=VSS}
T {as M9} 460 820 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=BUSP}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=BUSN}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=TAPP}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=TAPN}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VCMI}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=SUMP}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=SUMN}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=PH1E}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=PH1EB}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=PH1}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=PH1B}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=AMP}
C {devices/ipin.sym} -300 480 0 0 {name=p13 lab=AMPB}
C {devices/ipin.sym} -300 520 0 0 {name=p14 lab=SEL}
C {devices/ipin.sym} -300 560 0 0 {name=p15 lab=SELB}
C {devices/iopin.sym} -300 600 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} -300 640 0 0 {name=p17 lab=VSS}
