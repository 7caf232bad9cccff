v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 0 30 0 0 {name=p2 lab=CLKI}
C {devices/iopin.sym} 0 60 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 90 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MI1n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=clk_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {small load on the 50 ohm line} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MI1p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 lab=clk_n}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
T {2x n for equal edges} 740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MI2n L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l9 lab=CLKI}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=clk_n}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 lab=VSS}
T {restores the edge for the logic} 1140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MI2p L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l13 lab=CLKI}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=clk_n}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
T {2x n for equal edges} 1540 20 0 0 0.2 0.2 {}
