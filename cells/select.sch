v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -80 -150 0 0 {name=p1 lab=SELIN0}
C {devices/ipin.sym} 760 -150 0 0 {name=p2 lab=SELIN1}
C {devices/ipin.sym} 1600 -150 0 0 {name=p3 lab=SELIN2}
C {devices/ipin.sym} 2440 -150 0 0 {name=p4 lab=SELIN3}
C {devices/ipin.sym} -80 450 0 0 {name=p5 lab=SELIN4}
C {devices/ipin.sym} 760 450 0 0 {name=p6 lab=SELIN5}
C {devices/ipin.sym} 1600 450 0 0 {name=p7 lab=SELIN6}
C {devices/ipin.sym} 2440 450 0 0 {name=p8 lab=SELIN7}
C {devices/ipin.sym} -200 210 0 0 {name=p9 lab=EN}
C {devices/opin.sym} 600 -150 0 0 {name=p10 lab=SEL0}
C {devices/opin.sym} 1440 -150 0 0 {name=p11 lab=SEL1}
C {devices/opin.sym} 2280 -150 0 0 {name=p12 lab=SEL2}
C {devices/opin.sym} 3120 -150 0 0 {name=p13 lab=SEL3}
C {devices/opin.sym} 600 450 0 0 {name=p14 lab=SEL4}
C {devices/opin.sym} 1440 450 0 0 {name=p15 lab=SEL5}
C {devices/opin.sym} 2280 450 0 0 {name=p16 lab=SEL6}
C {devices/opin.sym} 3120 450 0 0 {name=p17 lab=SEL7}
C {devices/opin.sym} 300 -20 0 0 {name=p18 lab=SELB0}
C {devices/opin.sym} 1140 -20 0 0 {name=p19 lab=SELB1}
C {devices/opin.sym} 1980 -20 0 0 {name=p20 lab=SELB2}
C {devices/opin.sym} 2820 -20 0 0 {name=p21 lab=SELB3}
C {devices/opin.sym} 300 580 0 0 {name=p22 lab=SELB4}
C {devices/opin.sym} 1140 580 0 0 {name=p23 lab=SELB5}
C {devices/opin.sym} 1980 580 0 0 {name=p24 lab=SELB6}
C {devices/opin.sym} 2820 580 0 0 {name=p25 lab=SELB7}
C {devices/iopin.sym} -200 -300 0 1 {name=p26 lab=VDD}
C {devices/iopin.sym} -200 120 0 1 {name=p27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MN0na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l1 lab=VSS}
N 20 -170 20 -110 {}
N 20 -50 20 20 {}
T {gated by AMPS so select
follows the reset} 30 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN0nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 50 0 0 {name=l3 lab=EN}
N 20 80 20 120 {}
T {2x for the series stack} 30 77 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -230 0 0 {name=MN0pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l4 lab=VDD}
N 20 -300 20 -260 {}
N 20 -200 20 -170 {}
N -20 -230 -40 -230 {}
N -40 -230 -40 -80 {}
N -40 -80 -20 -80 {}
N -80 -150 -40 -150 {}
T {parallel pull-up} 30 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -230 0 0 {name=MN0pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l6 lab=EN}
N 220 -300 220 -260 {}
N 220 -200 220 -170 {}
N 20 -170 380 -170 {}
N 300 -170 300 -20 {}
T {parallel pull-up} 230 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -80 0 0 {name=MI0n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l7 lab=VSS}
N 440 -50 440 120 {}
N 440 -150 440 -110 {}
N 440 -150 600 -150 {}
T {two select gates and 20 fF} 450 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -230 0 0 {name=MI0p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l8 lab=VDD}
N 440 -300 440 -260 {}
N 440 -200 440 -150 {}
N 400 -230 380 -230 {}
N 380 -230 380 -80 {}
N 380 -80 400 -80 {}
T {2x n for equal edges} 450 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -80 0 0 {name=MN1na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -80 0 1 {name=l9 lab=VSS}
N 860 -170 860 -110 {}
N 860 -50 860 20 {}
T {gated by AMPS so select
follows the reset} 870 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 50 0 0 {name=MN1nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 50 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 820 50 0 0 {name=l11 lab=EN}
N 860 80 860 120 {}
T {2x for the series stack} 870 77 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -230 0 0 {name=MN1pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l12 lab=VDD}
N 860 -300 860 -260 {}
N 860 -200 860 -170 {}
N 820 -230 800 -230 {}
N 800 -230 800 -80 {}
N 800 -80 820 -80 {}
N 760 -150 800 -150 {}
T {parallel pull-up} 870 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -230 0 0 {name=MN1pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l14 lab=EN}
N 1060 -300 1060 -260 {}
N 1060 -200 1060 -170 {}
N 860 -170 1220 -170 {}
N 1140 -170 1140 -20 {}
T {parallel pull-up} 1070 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -80 0 0 {name=MI1n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -80 0 1 {name=l15 lab=VSS}
N 1280 -50 1280 120 {}
N 1280 -150 1280 -110 {}
N 1280 -150 1440 -150 {}
T {two select gates and 20 fF} 1290 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -230 0 0 {name=MI1p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l16 lab=VDD}
N 1280 -300 1280 -260 {}
N 1280 -200 1280 -150 {}
N 1240 -230 1220 -230 {}
N 1220 -230 1220 -80 {}
N 1220 -80 1240 -80 {}
T {2x n for equal edges} 1290 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -80 0 0 {name=MN2na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -80 0 1 {name=l17 lab=VSS}
N 1700 -170 1700 -110 {}
N 1700 -50 1700 20 {}
T {gated by AMPS so select
follows the reset} 1710 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 50 0 0 {name=MN2nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 50 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1660 50 0 0 {name=l19 lab=EN}
N 1700 80 1700 120 {}
T {2x for the series stack} 1710 77 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -230 0 0 {name=MN2pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l20 lab=VDD}
N 1700 -300 1700 -260 {}
N 1700 -200 1700 -170 {}
N 1660 -230 1640 -230 {}
N 1640 -230 1640 -80 {}
N 1640 -80 1660 -80 {}
N 1600 -150 1640 -150 {}
T {parallel pull-up} 1710 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -230 0 0 {name=MN2pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1860 -230 0 0 {name=l22 lab=EN}
N 1900 -300 1900 -260 {}
N 1900 -200 1900 -170 {}
N 1700 -170 2060 -170 {}
N 1980 -170 1980 -20 {}
T {parallel pull-up} 1910 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -80 0 0 {name=MI2n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -80 0 1 {name=l23 lab=VSS}
N 2120 -50 2120 120 {}
N 2120 -150 2120 -110 {}
N 2120 -150 2280 -150 {}
T {two select gates and 20 fF} 2130 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -230 0 0 {name=MI2p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l24 lab=VDD}
N 2120 -300 2120 -260 {}
N 2120 -200 2120 -150 {}
N 2080 -230 2060 -230 {}
N 2060 -230 2060 -80 {}
N 2060 -80 2080 -80 {}
T {2x n for equal edges} 2130 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -80 0 0 {name=MN3na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -80 0 1 {name=l25 lab=VSS}
N 2540 -170 2540 -110 {}
N 2540 -50 2540 20 {}
T {gated by AMPS so select
follows the reset} 2550 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 50 0 0 {name=MN3nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 50 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 2500 50 0 0 {name=l27 lab=EN}
N 2540 80 2540 120 {}
T {2x for the series stack} 2550 77 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -230 0 0 {name=MN3pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -230 0 1 {name=l28 lab=VDD}
N 2540 -300 2540 -260 {}
N 2540 -200 2540 -170 {}
N 2500 -230 2480 -230 {}
N 2480 -230 2480 -80 {}
N 2480 -80 2500 -80 {}
N 2440 -150 2480 -150 {}
T {parallel pull-up} 2550 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -230 0 0 {name=MN3pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2700 -230 0 0 {name=l30 lab=EN}
N 2740 -300 2740 -260 {}
N 2740 -200 2740 -170 {}
N 2540 -170 2900 -170 {}
N 2820 -170 2820 -20 {}
T {parallel pull-up} 2750 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -80 0 0 {name=MI3n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 -80 0 1 {name=l31 lab=VSS}
N 2960 -50 2960 120 {}
N 2960 -150 2960 -110 {}
N 2960 -150 3120 -150 {}
T {two select gates and 20 fF} 2970 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -230 0 0 {name=MI3p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 -230 0 1 {name=l32 lab=VDD}
N 2960 -300 2960 -260 {}
N 2960 -200 2960 -150 {}
N 2920 -230 2900 -230 {}
N 2900 -230 2900 -80 {}
N 2900 -80 2920 -80 {}
T {2x n for equal edges} 2970 -203 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN4na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l33 lab=VSS}
N 20 430 20 490 {}
N 20 550 20 620 {}
T {gated by AMPS so select
follows the reset} 30 547 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MN4nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 650 0 0 {name=l35 lab=EN}
N 20 680 20 720 {}
T {2x for the series stack} 30 677 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 370 0 0 {name=MN4pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l36 lab=VDD}
N 20 300 20 340 {}
N 20 400 20 430 {}
N -20 370 -40 370 {}
N -40 370 -40 520 {}
N -40 520 -20 520 {}
N -80 450 -40 450 {}
T {parallel pull-up} 30 397 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 370 0 0 {name=MN4pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 180 370 0 0 {name=l38 lab=EN}
N 220 300 220 340 {}
N 220 400 220 430 {}
N 20 430 380 430 {}
N 300 430 300 580 {}
T {parallel pull-up} 230 397 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MI4n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 520 0 1 {name=l39 lab=VSS}
N 440 550 440 720 {}
N 440 450 440 490 {}
N 440 450 600 450 {}
T {two select gates and 20 fF} 450 547 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 370 0 0 {name=MI4p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l40 lab=VDD}
N 440 300 440 340 {}
N 440 400 440 450 {}
N 400 370 380 370 {}
N 380 370 380 520 {}
N 380 520 400 520 {}
T {2x n for equal edges} 450 397 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MN5na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 520 0 1 {name=l41 lab=VSS}
N 860 430 860 490 {}
N 860 550 860 620 {}
T {gated by AMPS so select
follows the reset} 870 547 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 650 0 0 {name=MN5nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 650 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 820 650 0 0 {name=l43 lab=EN}
N 860 680 860 720 {}
T {2x for the series stack} 870 677 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 370 0 0 {name=MN5pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 1 {name=l44 lab=VDD}
N 860 300 860 340 {}
N 860 400 860 430 {}
N 820 370 800 370 {}
N 800 370 800 520 {}
N 800 520 820 520 {}
N 760 450 800 450 {}
T {parallel pull-up} 870 397 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 370 0 0 {name=MN5pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l46 lab=EN}
N 1060 300 1060 340 {}
N 1060 400 1060 430 {}
N 860 430 1220 430 {}
N 1140 430 1140 580 {}
T {parallel pull-up} 1070 397 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MI5n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l47 lab=VSS}
N 1280 550 1280 720 {}
N 1280 450 1280 490 {}
N 1280 450 1440 450 {}
T {two select gates and 20 fF} 1290 547 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 370 0 0 {name=MI5p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l48 lab=VDD}
N 1280 300 1280 340 {}
N 1280 400 1280 450 {}
N 1240 370 1220 370 {}
N 1220 370 1220 520 {}
N 1220 520 1240 520 {}
T {2x n for equal edges} 1290 397 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MN6na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l49 lab=VSS}
N 1700 430 1700 490 {}
N 1700 550 1700 620 {}
T {gated by AMPS so select
follows the reset} 1710 547 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 650 0 0 {name=MN6nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 650 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1660 650 0 0 {name=l51 lab=EN}
N 1700 680 1700 720 {}
T {2x for the series stack} 1710 677 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 370 0 0 {name=MN6pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l52 lab=VDD}
N 1700 300 1700 340 {}
N 1700 400 1700 430 {}
N 1660 370 1640 370 {}
N 1640 370 1640 520 {}
N 1640 520 1660 520 {}
N 1600 450 1640 450 {}
T {parallel pull-up} 1710 397 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 370 0 0 {name=MN6pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1860 370 0 0 {name=l54 lab=EN}
N 1900 300 1900 340 {}
N 1900 400 1900 430 {}
N 1700 430 2060 430 {}
N 1980 430 1980 580 {}
T {parallel pull-up} 1910 397 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MI6n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l55 lab=VSS}
N 2120 550 2120 720 {}
N 2120 450 2120 490 {}
N 2120 450 2280 450 {}
T {two select gates and 20 fF} 2130 547 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 370 0 0 {name=MI6p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l56 lab=VDD}
N 2120 300 2120 340 {}
N 2120 400 2120 450 {}
N 2080 370 2060 370 {}
N 2060 370 2060 520 {}
N 2060 520 2080 520 {}
T {2x n for equal edges} 2130 397 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 520 0 0 {name=MN7na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 520 0 1 {name=l57 lab=VSS}
N 2540 430 2540 490 {}
N 2540 550 2540 620 {}
T {gated by AMPS so select
follows the reset} 2550 547 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 650 0 0 {name=MN7nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 650 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2500 650 0 0 {name=l59 lab=EN}
N 2540 680 2540 720 {}
T {2x for the series stack} 2550 677 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 370 0 0 {name=MN7pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 370 0 1 {name=l60 lab=VDD}
N 2540 300 2540 340 {}
N 2540 400 2540 430 {}
N 2500 370 2480 370 {}
N 2480 370 2480 520 {}
N 2480 520 2500 520 {}
N 2440 450 2480 450 {}
T {parallel pull-up} 2550 397 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 370 0 0 {name=MN7pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 370 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2700 370 0 0 {name=l62 lab=EN}
N 2740 300 2740 340 {}
N 2740 400 2740 430 {}
N 2540 430 2900 430 {}
N 2820 430 2820 580 {}
T {parallel pull-up} 2750 397 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 520 0 0 {name=MI7n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 520 0 1 {name=l63 lab=VSS}
N 2960 550 2960 720 {}
N 2960 450 2960 490 {}
N 2960 450 3120 450 {}
T {two select gates and 20 fF} 2970 547 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 370 0 0 {name=MI7p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 370 0 1 {name=l64 lab=VDD}
N 2960 300 2960 340 {}
N 2960 400 2960 450 {}
N 2920 370 2900 370 {}
N 2900 370 2900 520 {}
N 2900 520 2920 520 {}
T {2x n for equal edges} 2970 397 0 0 0.2 0.2 {}
N -200 -300 2960 -300 {}
N -200 120 2960 120 {}
N -200 300 2960 300 {}
N -200 720 2960 720 {}
C {devices/lab_pin.sym} -200 300 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -200 720 0 0 {name=l66 lab=VSS}
