v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 -200 -100 -200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -720 -130 0 0 {name=MH1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -700 -130 0 1 {name=bMH1 lab=VSS}
C {devices/lab_pin.sym} -740 -130 0 0 {name=gMH1 lab=PH1E}
T {5 kohm at ss_cold keeps the pole past the loop} -690 -103 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -130 2 1 {name=MH3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -130 0 1 {name=bMH3 lab=VDD}
C {devices/lab_pin.sym} -620 -130 0 0 {name=gMH3 lab=PH1EB}
N -700 -200 -700 -160 {}
N -700 -100 -700 -60 {}
N -580 -200 -580 -160 {}
N -580 -100 -580 -60 {}
N -1000 -60 -580 -60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -860 10 0 0 {name=C1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
T {hold, 100 fF against 0.1 mV of kT/C} -845 45 0 0 0.2 0.2 {}
N -860 -60 -860 -20 {}
N -860 40 -860 80 {}
C {devices/lab_pin.sym} -860 80 0 1 {name=v1 lab=VSS}
N 1000 -200 100 -200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -130 0 1 {name=MH2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=bMH2 lab=VSS}
C {devices/lab_pin.sym} 740 -130 0 1 {name=gMH2 lab=PH1E}
T {as MH1} 690 -103 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -130 2 0 {name=MH4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -130 0 0 {name=bMH4 lab=VDD}
C {devices/lab_pin.sym} 620 -130 0 1 {name=gMH4 lab=PH1EB}
N 700 -200 700 -160 {}
N 700 -100 700 -60 {}
N 580 -200 580 -160 {}
N 580 -100 580 -60 {}
N 1000 -60 580 -60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 10 0 1 {name=C2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
N 860 -60 860 -20 {}
N 860 40 860 80 {}
C {devices/lab_pin.sym} 860 80 0 0 {name=v2 lab=VSS}
N -100 -200 -100 0 {}
N -100 0 40 0 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 60 0 0 {name=MS1 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -40 60 0 1 {name=bMS1 lab=VSS}
C {devices/lab_pin.sym} -80 60 0 0 {name=gMS1 lab=SH}
T {1.2 kohm at ss_cold} -30 87 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 60 2 0 {name=MS2 L=0.35 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 40 60 0 0 {name=bMS2 lab=VDD}
C {devices/lab_pin.sym} 80 60 0 1 {name=gMS2 lab=SHB}
N -40 0 -40 30 {}
N -40 90 -40 120 {}
N 40 0 40 30 {}
N 40 90 40 120 {}
N -40 120 100 120 {}
N 100 120 100 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} -520 260 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -500 260 0 1 {name=bMN1 lab=VDD}
C {devices/lab_pin.sym} -540 260 0 0 {name=gMN1 lab=AMPS}
T {series pair of the NOR} -490 287 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -520 350 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -500 350 0 1 {name=bMN2 lab=VDD}
C {devices/lab_pin.sym} -540 350 0 0 {name=gMN2 lab=PH1E}
C {sky130_fd_pr/nfet_01v8.sym} -520 450 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -500 450 0 1 {name=bMN3 lab=VSS}
C {devices/lab_pin.sym} -540 450 0 0 {name=gMN3 lab=AMPS}
C {sky130_fd_pr/nfet_01v8.sym} -380 450 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 450 0 1 {name=bMN4 lab=VSS}
C {devices/lab_pin.sym} -400 450 0 0 {name=gMN4 lab=PH1E}
N -500 230 -500 210 {}
C {devices/lab_pin.sym} -500 210 0 1 {name=n1 lab=VDD}
N -500 290 -500 320 {}
N -500 380 -500 420 {}
N -500 420 -360 420 {}
N -360 420 -240 420 {}
N -500 480 -360 480 {}
C {devices/lab_pin.sym} -500 420 0 0 {name=n2 lab=SH}
C {devices/lab_pin.sym} -360 480 0 1 {name=n3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -220 350 0 0 {name=MN5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 350 0 1 {name=bMN5 lab=VDD}
C {devices/lab_pin.sym} -240 350 0 0 {name=gMN5 lab=SH}
T {drives the wide p gate} -190 377 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 450 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 450 0 1 {name=bMN6 lab=VSS}
C {devices/lab_pin.sym} -240 450 0 0 {name=gMN6 lab=SH}
N -240 350 -240 450 {}
N -200 320 -200 300 {}
C {devices/lab_pin.sym} -200 300 0 1 {name=n4 lab=VDD}
N -200 380 -200 420 {}
N -200 400 -100 400 {}
C {devices/lab_pin.sym} -100 400 0 1 {name=n5 lab=SHB}
N -200 480 -200 500 {}
C {devices/lab_pin.sym} -200 500 0 1 {name=n6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -720 180 0 0 {name=MD1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -700 180 0 1 {name=bMD1 lab=VSS}
C {devices/lab_pin.sym} -740 180 0 0 {name=gMD1 lab=VSS}
N -700 150 -700 130 {}
N -700 210 -700 230 {}
C {devices/lab_pin.sym} -700 130 0 1 {name=tMD1 lab=OUTN}
C {devices/lab_pin.sym} -700 230 0 1 {name=uMD1 lab=AUXP}
T {off copy, OUTN couples into AUXP as OUTP does} -690 237 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 180 2 1 {name=MD3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 180 0 1 {name=bMD3 lab=VDD}
C {devices/lab_pin.sym} -620 180 0 0 {name=gMD3 lab=VDD}
N -580 150 -580 130 {}
N -580 210 -580 230 {}
C {devices/lab_pin.sym} -580 130 0 1 {name=tMD3 lab=OUTN}
C {devices/lab_pin.sym} -580 230 0 1 {name=uMD3 lab=AUXP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 180 0 1 {name=MD2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 180 0 0 {name=bMD2 lab=VSS}
C {devices/lab_pin.sym} 740 180 0 1 {name=gMD2 lab=VSS}
N 700 150 700 130 {}
N 700 210 700 230 {}
C {devices/lab_pin.sym} 700 130 0 0 {name=tMD2 lab=OUTP}
C {devices/lab_pin.sym} 700 230 0 0 {name=uMD2 lab=AUXN}
T {as MD1} 690 237 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 180 2 0 {name=MD4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 180 0 0 {name=bMD4 lab=VDD}
C {devices/lab_pin.sym} 620 180 0 1 {name=gMD4 lab=VDD}
N 580 150 580 130 {}
N 580 210 580 230 {}
C {devices/lab_pin.sym} 580 130 0 0 {name=tMD4 lab=OUTP}
C {devices/lab_pin.sym} 580 230 0 0 {name=uMD4 lab=AUXN}
C {devices/iopin.sym} -1000 -200 0 1 {name=p1 lab=OUTP}
C {devices/iopin.sym} 1000 -200 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} -1000 -60 0 1 {name=p3 lab=AUXP}
C {devices/iopin.sym} 1000 -60 0 0 {name=p4 lab=AUXN}
C {devices/ipin.sym} -1000 260 0 0 {name=p5 lab=PH1E}
C {devices/ipin.sym} -1000 290 0 0 {name=p6 lab=PH1EB}
C {devices/ipin.sym} -1000 320 0 0 {name=p7 lab=AMPS}
C {devices/iopin.sym} -1000 350 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -1000 380 0 1 {name=p9 lab=VSS}
