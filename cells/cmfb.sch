v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=CMC}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=OUTP}
T {sense, one unit} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=CMC}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=OUTN}
T {sense, one unit} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l5 lab=RP2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l6 lab=RP1}
T {refresh, 2x sense for fast start} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C4 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l7 lab=RN2}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l8 lab=RN1}
T {refresh, 2x sense for fast start} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l9 lab=RP1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l10 lab=AMPB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l11 lab=VCM}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l12 lab=VSS}
T {refresh to VCM in reset} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M1P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l13 lab=RP1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l14 lab=AMP}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l15 lab=VCM}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l17 lab=RN1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 lab=AMPB}
C {devices/lab_pin.sym} 20 280 0 1 {name=l19 lab=VCM}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=M2P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 280 0 1 {name=l21 lab=RN1}
C {devices/lab_pin.sym} 380 250 0 0 {name=l22 lab=AMP}
C {devices/lab_pin.sym} 420 220 0 1 {name=l23 lab=VCM}
C {devices/lab_pin.sym} 420 250 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M3N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l25 lab=RP2}
C {devices/lab_pin.sym} 780 250 0 0 {name=l26 lab=AMPB}
C {devices/lab_pin.sym} 820 280 0 1 {name=l27 lab=VBCM}
C {devices/lab_pin.sym} 820 250 0 1 {name=l28 lab=VSS}
T {refresh to nominal CMC} 850 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=M3P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l29 lab=RP2}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l30 lab=AMP}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l31 lab=VBCM}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 250 0 0 {name=M4N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l33 lab=RN2}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l34 lab=AMPB}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l35 lab=VBCM}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 250 0 0 {name=M4P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l37 lab=RN2}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l38 lab=AMP}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l39 lab=VBCM}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M5N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 lab=RP1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=AMP}
C {devices/lab_pin.sym} 20 530 0 1 {name=l43 lab=OUTP}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 lab=VSS}
T {lvt pair, conducts at mid-rail at 1.62 V cold} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=M5P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 1 {name=l45 lab=RP1}
C {devices/lab_pin.sym} 380 500 0 0 {name=l46 lab=AMPB}
C {devices/lab_pin.sym} 420 470 0 1 {name=l47 lab=OUTP}
C {devices/lab_pin.sym} 420 500 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=M6N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l49 lab=RN1}
C {devices/lab_pin.sym} 780 500 0 0 {name=l50 lab=AMP}
C {devices/lab_pin.sym} 820 530 0 1 {name=l51 lab=OUTN}
C {devices/lab_pin.sym} 820 500 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=M6P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l53 lab=RN1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 lab=AMPB}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l55 lab=OUTN}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 500 0 0 {name=M7N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l57 lab=RP2}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l58 lab=AMP}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l59 lab=CMC}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=M7P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l61 lab=RP2}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l62 lab=AMPB}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l63 lab=CMC}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=M8N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l65 lab=RN2}
C {devices/lab_pin.sym} -20 750 0 0 {name=l66 lab=AMP}
C {devices/lab_pin.sym} 20 780 0 1 {name=l67 lab=CMC}
C {devices/lab_pin.sym} 20 750 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 750 0 0 {name=M8P L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 780 0 1 {name=l69 lab=RN2}
C {devices/lab_pin.sym} 380 750 0 0 {name=l70 lab=AMPB}
C {devices/lab_pin.sym} 420 720 0 1 {name=l71 lab=CMC}
C {devices/lab_pin.sym} 420 750 0 1 {name=l72 lab=VDD}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=CMC}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=AMP}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=AMPB}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=VBCM}
