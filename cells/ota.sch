v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -370 0 0 {name=M0 L=0.5 W=4.8 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l1 lab=VDD}
N -80 -370 -40 -370 {}
N 0 -440 0 -400 {}
N 0 -340 0 -300 {}
T {32 units of the bias cell unit} 10 -343 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -240 0 0 {name=M1 L=0.5 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -340 -240 -300 -240 {}
N -260 -300 -260 -270 {}
N -260 -240 -260 -270 {}
N -260 -210 -260 -40 {}
N -700 -40 -260 -40 {}
T {lvt for 0.55 V input, own well} -250 -213 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -240 0 1 {name=M2 L=0.5 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 300 -240 340 -240 {}
N 260 -300 260 -270 {}
N 260 -240 260 -270 {}
N 260 -210 260 -40 {}
N 260 -40 700 -40 {}
N -260 -300 260 -300 {}
T {lvt for 0.55 V input, own well} 250 -213 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 30 0 0 {name=M3 L=2 W=4.8 nf=1 mult=21 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -700 30 0 1 {name=l3 lab=VSS}
N -780 30 -740 30 {}
N -700 -40 -700 0 {}
N -700 60 -700 100 {}
T {21 units, pair half plus branch} -690 57 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 30 0 1 {name=M4 L=2 W=4.8 nf=1 mult=21 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 780 30 0 1 {name=l5 lab=VBN_OTA}
N 740 30 780 30 {}
N 700 -40 700 0 {}
N 700 60 700 100 {}
T {21 units, pair half plus branch} 690 57 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 -110 0 0 {name=M5 L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -700 -110 0 1 {name=l6 lab=VSS}
N -780 -110 -740 -110 {}
N -700 -170 -700 -140 {}
N -700 -80 -700 -40 {}
T {L=1 for output resistance} -690 -83 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -110 0 1 {name=M6 L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -110 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 780 -110 0 1 {name=l8 lab=VCN}
N 740 -110 780 -110 {}
N 700 -170 700 -140 {}
N 700 -80 700 -40 {}
T {L=1 for output resistance} 690 -83 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -370 0 0 {name=M7 L=1 W=7.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -370 0 1 {name=l9 lab=VDD}
N -1080 -370 -1040 -370 {}
N -1000 -440 -1000 -400 {}
N -1000 -340 -1000 -320 {}
N -1000 -320 -700 -320 {}
T {fixed 2 of 5 load units} -990 -343 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -370 0 1 {name=M8 L=1 W=7.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1080 -370 0 1 {name=l11 lab=VBCM}
N 1040 -370 1080 -370 {}
N 1000 -440 1000 -400 {}
N 1000 -340 1000 -320 {}
N 700 -320 1000 -320 {}
T {fixed 2 of 5 load units} 990 -343 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -720 -370 0 0 {name=M9 L=1 W=7.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -700 -370 0 1 {name=l12 lab=VDD}
N -780 -370 -740 -370 {}
N -700 -440 -700 -400 {}
N -700 -340 -700 -270 {}
T {CMFB 3 of 5 units, less CMC load} -690 -343 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -370 0 1 {name=M10 L=1 W=7.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 780 -370 0 1 {name=l14 lab=CMC}
N 740 -370 780 -370 {}
N 700 -440 700 -400 {}
N 700 -340 700 -270 {}
T {CMFB 3 of 5 units, less CMC load} 690 -343 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -720 -240 0 0 {name=M11 L=1 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -700 -240 0 1 {name=l15 lab=VDD}
N -780 -240 -740 -240 {}
N -700 -210 -700 -170 {}
N -1080 -170 -700 -170 {}
T {lvt L=1, 0.3 V headroom at the top} -690 -213 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -240 0 1 {name=M12 L=1 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 780 -240 0 1 {name=l17 lab=VCP}
N 740 -240 780 -240 {}
N 700 -210 700 -170 {}
N 700 -170 1080 -170 {}
T {lvt L=1, 0.3 V headroom at the top} 690 -213 0 1 0.2 0.2 {}
N -1080 -440 1000 -440 {}
N -1080 100 700 100 {}
C {devices/ipin.sym} -340 -240 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 340 -240 0 1 {name=p2 lab=INN}
C {devices/opin.sym} 1080 -170 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -1080 -170 0 1 {name=p4 lab=OUTN}
C {devices/ipin.sym} -780 -370 0 0 {name=p5 lab=CMC}
C {devices/iopin.sym} -1080 -440 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -1080 100 0 1 {name=p7 lab=VSS}
C {devices/ipin.sym} -80 -370 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -780 -240 0 0 {name=p9 lab=VCP}
C {devices/ipin.sym} -780 -110 0 0 {name=p10 lab=VCN}
C {devices/ipin.sym} -780 30 0 0 {name=p11 lab=VBN_OTA}
C {devices/ipin.sym} -1080 -370 0 0 {name=p12 lab=VBCM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1270 -240 0 0 {name=MA1 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1250 -240 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -1290 -240 0 0 {name=l19 lab=AUXN}
N -1250 -270 -1250 -320 {}
N -1250 -210 -1250 160 {}
N -1250 -320 -1000 -320 {}
T {auxiliary pair, about gm/8 of the main pair} -1240 -213 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1270 -240 0 1 {name=MA2 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1250 -240 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1290 -240 0 1 {name=l21 lab=AUXP}
N 1250 -270 1250 -320 {}
N 1250 -210 1250 160 {}
N 1000 -320 1250 -320 {}
T {as MA1} 1240 -213 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1170 -370 0 0 {name=MA4 L=1 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1150 -370 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -1190 -370 0 0 {name=l23 lab=VBCM}
N -1150 -400 -1150 -440 {}
N -1150 -440 -1080 -440 {}
N -1150 -340 -1150 -320 {}
T {one load unit returns the aux half current} -1140 -343 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1170 -370 0 1 {name=MA5 L=1 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -370 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1190 -370 0 1 {name=l25 lab=VBCM}
N 1150 -400 1150 -440 {}
N 1000 -440 1150 -440 {}
N 1150 -340 1150 -320 {}
T {as MA4} 1140 -343 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 220 0 0 {name=MA3 L=2 W=4.8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -40 220 0 0 {name=l27 lab=VBN_OTA}
C {devices/lab_pin.sym} 0 270 0 1 {name=l28 lab=VSS}
N 0 190 0 160 {}
N 0 250 0 270 {}
N -1250 160 1250 160 {}
T {2 sink units, 18 uA tail} 10 247 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1320 -480 0 0 {name=p13 lab=AUXP}
C {devices/ipin.sym} -1320 -510 0 0 {name=p14 lab=AUXN}
