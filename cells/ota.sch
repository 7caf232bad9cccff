v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0 L=0.5 W=4.8 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {32 units of the bias cell unit} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M1 L=0.5 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=FN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=TAIL}
T {lvt for 0.55 V input, own well} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M2 L=0.5 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=FP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=TAIL}
T {lvt for 0.55 V input, own well} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=2 W=4.8 nf=1 mult=21 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=FN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBN_OTA}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {21 units, pair half plus branch} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M4 L=2 W=4.8 nf=1 mult=21 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=FP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=VBN_OTA}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {21 units, pair half plus branch} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=VCN}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=FN}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {L=1 for output resistance} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M6 L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=VCN}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 lab=FP}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=VSS}
T {L=1 for output resistance} 50 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=M7 L=1 W=7.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 280 0 1 {name=l29 lab=XN}
C {devices/lab_pin.sym} 380 250 0 0 {name=l30 lab=VBCM}
C {devices/lab_pin.sym} 420 220 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 420 250 0 1 {name=l32 lab=VDD}
T {fixed 2 of 5 load units} 450 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=M8 L=1 W=7.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 280 0 1 {name=l33 lab=XP}
C {devices/lab_pin.sym} 780 250 0 0 {name=l34 lab=VBCM}
C {devices/lab_pin.sym} 820 220 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 820 250 0 1 {name=l36 lab=VDD}
T {fixed 2 of 5 load units} 850 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M9 L=1 W=7.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l37 lab=XN}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l38 lab=CMC}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l40 lab=VDD}
T {CMFB 3 of 5 units, less CMC load} 1250 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=M10 L=1 W=7.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l41 lab=XP}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l42 lab=CMC}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l44 lab=VDD}
T {CMFB 3 of 5 units, less CMC load} 1650 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 250 0 0 {name=M11 L=1 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l46 lab=VCP}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l47 lab=XN}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l48 lab=VDD}
T {lvt L=1, 0.3 V headroom at the top} 2050 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M12 L=1 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=VCP}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=XP}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=VDD}
T {lvt L=1, 0.3 V headroom at the top} 50 440 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=CMC}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=VCP}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=VCN}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=VBN_OTA}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=VBCM}
