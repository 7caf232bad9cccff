v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {two standard diodes, 10 uA each} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
T {isolates diode from comparator kick} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 lab=VBN}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 lab=VSS}
T {3.6 pF against 38 tails} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l13 lab=VSS}
T {10 uA into VBP diode} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M3 L=0.5 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=VBP}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l17 lab=VDD}
T {tail unit} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M4 L=0.5 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l18 lab=VBN_OTA}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 lab=VBP}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l21 lab=VDD}
T {tail unit, feeds sink diode} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5 L=2 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l22 lab=VBN_OTA}
C {devices/lab_pin.sym} -20 250 0 0 {name=l23 lab=VBN_OTA}
C {devices/lab_pin.sym} 20 280 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l25 lab=VSS}
T {sink unit} 50 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M6 L=2 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l26 lab=VBCM}
C {devices/lab_pin.sym} 380 250 0 0 {name=l27 lab=VBN_OTA}
C {devices/lab_pin.sym} 420 280 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 420 250 0 1 {name=l29 lab=VSS}
T {sink unit, so load unit tracks it} 450 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=M7 L=1 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 280 0 1 {name=l30 lab=VBCM}
C {devices/lab_pin.sym} 780 250 0 0 {name=l31 lab=VBCM}
C {devices/lab_pin.sym} 820 220 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 820 250 0 1 {name=l33 lab=VDD}
T {load unit, nominal CMC} 850 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M8 L=0.5 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l34 lab=VCN}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l35 lab=VBP}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l37 lab=VDD}
T {tail unit} 1250 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=M9 L=1 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l38 lab=VCN}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l39 lab=VCN}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l40 lab=RN}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l41 lab=VSS}
T {cascode replica} 1650 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 250 0 0 {name=R3 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 220 0 0 {name=l42 lab=RN}
C {devices/lab_pin.sym} 2000 280 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l44 lab=VSS}
T {fold node headroom} 2050 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M10 L=2 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l45 lab=VCP}
C {devices/lab_pin.sym} -20 500 0 0 {name=l46 lab=VBN_OTA}
C {devices/lab_pin.sym} 20 530 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l48 lab=VSS}
T {sink unit} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=M11 L=1 W=4.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 1 {name=l49 lab=VCP}
C {devices/lab_pin.sym} 380 500 0 0 {name=l50 lab=VCP}
C {devices/lab_pin.sym} 420 470 0 1 {name=l51 lab=RP}
C {devices/lab_pin.sym} 420 500 0 1 {name=l52 lab=VDD}
T {cascode replica} 450 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=R4 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 800 530 0 0 {name=l54 lab=RP}
C {devices/lab_pin.sym} 780 500 0 0 {name=l55 lab=VSS}
T {load headroom} 850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M12 L=0.5 W=4.8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l56 lab=VCMI}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l57 lab=VBP}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l59 lab=VDD}
T {4 tail units into R2} 1250 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=R2 W=0.7 L=29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l60 lab=VCMI}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l62 lab=VSS}
T {0.55 V at 40 uA, corner-flat} 1650 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l63 lab=VCMI}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l64 lab=VSS}
T {VCMI decoupling} 2050 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 720 0 0 {name=l65 lab=VBP}
C {devices/lab_pin.sym} 0 780 0 0 {name=l66 lab=VDD}
T {ties tail gate to VDD} 50 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 750 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 720 0 0 {name=l67 lab=VBCM}
C {devices/lab_pin.sym} 400 780 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 750 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 720 0 0 {name=l69 lab=VCP}
C {devices/lab_pin.sym} 800 780 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 750 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l71 lab=VCN}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 750 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 720 0 0 {name=l73 lab=VBN_OTA}
C {devices/lab_pin.sym} 1600 780 0 0 {name=l74 lab=VSS}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=VBN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VCMI}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VBP}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VCP}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=VCN}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=VBN_OTA}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=VBCM}
