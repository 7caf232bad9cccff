v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=SELIN0}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=SELIN1}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=SELIN2}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=SELIN3}
C {devices/ipin.sym} 0 120 0 0 {name=p5 lab=SELIN4}
C {devices/ipin.sym} 0 150 0 0 {name=p6 lab=SELIN5}
C {devices/ipin.sym} 0 180 0 0 {name=p7 lab=SELIN6}
C {devices/ipin.sym} 0 210 0 0 {name=p8 lab=SELIN7}
C {devices/ipin.sym} 0 240 0 0 {name=p9 lab=EN}
C {devices/opin.sym} 0 270 0 0 {name=p10 lab=SEL0}
C {devices/opin.sym} 0 300 0 0 {name=p11 lab=SEL1}
C {devices/opin.sym} 0 330 0 0 {name=p12 lab=SEL2}
C {devices/opin.sym} 0 360 0 0 {name=p13 lab=SEL3}
C {devices/opin.sym} 0 390 0 0 {name=p14 lab=SEL4}
C {devices/opin.sym} 0 420 0 0 {name=p15 lab=SEL5}
C {devices/opin.sym} 0 450 0 0 {name=p16 lab=SEL6}
C {devices/opin.sym} 0 480 0 0 {name=p17 lab=SEL7}
C {devices/opin.sym} 0 510 0 0 {name=p18 lab=SELB0}
C {devices/opin.sym} 0 540 0 0 {name=p19 lab=SELB1}
C {devices/opin.sym} 0 570 0 0 {name=p20 lab=SELB2}
C {devices/opin.sym} 0 600 0 0 {name=p21 lab=SELB3}
C {devices/opin.sym} 0 630 0 0 {name=p22 lab=SELB4}
C {devices/opin.sym} 0 660 0 0 {name=p23 lab=SELB5}
C {devices/opin.sym} 0 690 0 0 {name=p24 lab=SELB6}
C {devices/opin.sym} 0 720 0 0 {name=p25 lab=SELB7}
C {devices/iopin.sym} 0 750 0 0 {name=p26 lab=VDD}
C {devices/iopin.sym} 0 780 0 0 {name=p27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN0na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=SELB0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=SELIN0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=N0_x}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {gated by AMPS so select follows the reset} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN0nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=N0_x}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
T {2x for the series stack} 740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MN0pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l9 lab=SELB0}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=SELIN0}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 lab=VDD}
T {parallel pull-up} 1140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MN0pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l13 lab=SELB0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
T {parallel pull-up} 1540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MI0n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l17 lab=SEL0}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l18 lab=SELB0}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l20 lab=VSS}
T {two select gates and 20 fF} 1940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MI0p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l21 lab=SEL0}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l22 lab=SELB0}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l24 lab=VDD}
T {2x n for equal edges} 2340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MN1na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l25 lab=SELB1}
C {devices/lab_pin.sym} 280 160 0 0 {name=l26 lab=SELIN1}
C {devices/lab_pin.sym} 320 190 0 1 {name=l27 lab=N1_x}
C {devices/lab_pin.sym} 320 160 0 1 {name=l28 lab=VSS}
T {gated by AMPS so select follows the reset} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MN1nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l29 lab=N1_x}
C {devices/lab_pin.sym} 680 160 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 720 190 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 720 160 0 1 {name=l32 lab=VSS}
T {2x for the series stack} 740 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=MN1pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l33 lab=SELB1}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l34 lab=SELIN1}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l36 lab=VDD}
T {parallel pull-up} 1140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=MN1pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l37 lab=SELB1}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l40 lab=VDD}
T {parallel pull-up} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MI1n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l41 lab=SEL1}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l42 lab=SELB1}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1920 160 0 1 {name=l44 lab=VSS}
T {two select gates and 20 fF} 1940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 160 0 0 {name=MI1p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 190 0 1 {name=l45 lab=SEL1}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l46 lab=SELB1}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l48 lab=VDD}
T {2x n for equal edges} 2340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MN2na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l49 lab=SELB2}
C {devices/lab_pin.sym} 280 320 0 0 {name=l50 lab=SELIN2}
C {devices/lab_pin.sym} 320 350 0 1 {name=l51 lab=N2_x}
C {devices/lab_pin.sym} 320 320 0 1 {name=l52 lab=VSS}
T {gated by AMPS so select follows the reset} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MN2nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 1 {name=l53 lab=N2_x}
C {devices/lab_pin.sym} 680 320 0 0 {name=l54 lab=EN}
C {devices/lab_pin.sym} 720 350 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 720 320 0 1 {name=l56 lab=VSS}
T {2x for the series stack} 740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=MN2pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l57 lab=SELB2}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l58 lab=SELIN2}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l60 lab=VDD}
T {parallel pull-up} 1140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MN2pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l61 lab=SELB2}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l64 lab=VDD}
T {parallel pull-up} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MI2n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l65 lab=SEL2}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l66 lab=SELB2}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l68 lab=VSS}
T {two select gates and 20 fF} 1940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 320 0 0 {name=MI2p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l69 lab=SEL2}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l70 lab=SELB2}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l72 lab=VDD}
T {2x n for equal edges} 2340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MN3na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 1 {name=l73 lab=SELB3}
C {devices/lab_pin.sym} 280 480 0 0 {name=l74 lab=SELIN3}
C {devices/lab_pin.sym} 320 510 0 1 {name=l75 lab=N3_x}
C {devices/lab_pin.sym} 320 480 0 1 {name=l76 lab=VSS}
T {gated by AMPS so select follows the reset} 340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MN3nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l77 lab=N3_x}
C {devices/lab_pin.sym} 680 480 0 0 {name=l78 lab=EN}
C {devices/lab_pin.sym} 720 510 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 720 480 0 1 {name=l80 lab=VSS}
T {2x for the series stack} 740 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 480 0 0 {name=MN3pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l81 lab=SELB3}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l82 lab=SELIN3}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1120 480 0 1 {name=l84 lab=VDD}
T {parallel pull-up} 1140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=MN3pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l85 lab=SELB3}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l86 lab=EN}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l88 lab=VDD}
T {parallel pull-up} 1540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 480 0 0 {name=MI3n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l89 lab=SEL3}
C {devices/lab_pin.sym} 1880 480 0 0 {name=l90 lab=SELB3}
C {devices/lab_pin.sym} 1920 510 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l92 lab=VSS}
T {two select gates and 20 fF} 1940 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 480 0 0 {name=MI3p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l93 lab=SEL3}
C {devices/lab_pin.sym} 2280 480 0 0 {name=l94 lab=SELB3}
C {devices/lab_pin.sym} 2320 450 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l96 lab=VDD}
T {2x n for equal edges} 2340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=MN4na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 610 0 1 {name=l97 lab=SELB4}
C {devices/lab_pin.sym} 280 640 0 0 {name=l98 lab=SELIN4}
C {devices/lab_pin.sym} 320 670 0 1 {name=l99 lab=N4_x}
C {devices/lab_pin.sym} 320 640 0 1 {name=l100 lab=VSS}
T {gated by AMPS so select follows the reset} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MN4nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 1 {name=l101 lab=N4_x}
C {devices/lab_pin.sym} 680 640 0 0 {name=l102 lab=EN}
C {devices/lab_pin.sym} 720 670 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 720 640 0 1 {name=l104 lab=VSS}
T {2x for the series stack} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=MN4pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l105 lab=SELB4}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l106 lab=SELIN4}
C {devices/lab_pin.sym} 1120 610 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1120 640 0 1 {name=l108 lab=VDD}
T {parallel pull-up} 1140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 640 0 0 {name=MN4pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l109 lab=SELB4}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l110 lab=EN}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l112 lab=VDD}
T {parallel pull-up} 1540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 640 0 0 {name=MI4n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 610 0 1 {name=l113 lab=SEL4}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l114 lab=SELB4}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1920 640 0 1 {name=l116 lab=VSS}
T {two select gates and 20 fF} 1940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 640 0 0 {name=MI4p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l117 lab=SEL4}
C {devices/lab_pin.sym} 2280 640 0 0 {name=l118 lab=SELB4}
C {devices/lab_pin.sym} 2320 610 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2320 640 0 1 {name=l120 lab=VDD}
T {2x n for equal edges} 2340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MN5na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l121 lab=SELB5}
C {devices/lab_pin.sym} 280 800 0 0 {name=l122 lab=SELIN5}
C {devices/lab_pin.sym} 320 830 0 1 {name=l123 lab=N5_x}
C {devices/lab_pin.sym} 320 800 0 1 {name=l124 lab=VSS}
T {gated by AMPS so select follows the reset} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MN5nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l125 lab=N5_x}
C {devices/lab_pin.sym} 680 800 0 0 {name=l126 lab=EN}
C {devices/lab_pin.sym} 720 830 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 720 800 0 1 {name=l128 lab=VSS}
T {2x for the series stack} 740 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MN5pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l129 lab=SELB5}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l130 lab=SELIN5}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l132 lab=VDD}
T {parallel pull-up} 1140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MN5pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l133 lab=SELB5}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l134 lab=EN}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l136 lab=VDD}
T {parallel pull-up} 1540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=MI5n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l137 lab=SEL5}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l138 lab=SELB5}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l140 lab=VSS}
T {two select gates and 20 fF} 1940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=MI5p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l141 lab=SEL5}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l142 lab=SELB5}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l144 lab=VDD}
T {2x n for equal edges} 2340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=MN6na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 1 {name=l145 lab=SELB6}
C {devices/lab_pin.sym} 280 960 0 0 {name=l146 lab=SELIN6}
C {devices/lab_pin.sym} 320 990 0 1 {name=l147 lab=N6_x}
C {devices/lab_pin.sym} 320 960 0 1 {name=l148 lab=VSS}
T {gated by AMPS so select follows the reset} 340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=MN6nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l149 lab=N6_x}
C {devices/lab_pin.sym} 680 960 0 0 {name=l150 lab=EN}
C {devices/lab_pin.sym} 720 990 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 720 960 0 1 {name=l152 lab=VSS}
T {2x for the series stack} 740 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 960 0 0 {name=MN6pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 990 0 1 {name=l153 lab=SELB6}
C {devices/lab_pin.sym} 1080 960 0 0 {name=l154 lab=SELIN6}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1120 960 0 1 {name=l156 lab=VDD}
T {parallel pull-up} 1140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 960 0 0 {name=MN6pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l157 lab=SELB6}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l158 lab=EN}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l160 lab=VDD}
T {parallel pull-up} 1540 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 960 0 0 {name=MI6n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l161 lab=SEL6}
C {devices/lab_pin.sym} 1880 960 0 0 {name=l162 lab=SELB6}
C {devices/lab_pin.sym} 1920 990 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1920 960 0 1 {name=l164 lab=VSS}
T {two select gates and 20 fF} 1940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 960 0 0 {name=MI6p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 990 0 1 {name=l165 lab=SEL6}
C {devices/lab_pin.sym} 2280 960 0 0 {name=l166 lab=SELB6}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 2320 960 0 1 {name=l168 lab=VDD}
T {2x n for equal edges} 2340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1120 0 0 {name=MN7na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1090 0 1 {name=l169 lab=SELB7}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l170 lab=SELIN7}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l171 lab=N7_x}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l172 lab=VSS}
T {gated by AMPS so select follows the reset} 340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=MN7nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l173 lab=N7_x}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l174 lab=EN}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l176 lab=VSS}
T {2x for the series stack} 740 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1120 0 0 {name=MN7pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1150 0 1 {name=l177 lab=SELB7}
C {devices/lab_pin.sym} 1080 1120 0 0 {name=l178 lab=SELIN7}
C {devices/lab_pin.sym} 1120 1090 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 1120 1120 0 1 {name=l180 lab=VDD}
T {parallel pull-up} 1140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1120 0 0 {name=MN7pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l181 lab=SELB7}
C {devices/lab_pin.sym} 1480 1120 0 0 {name=l182 lab=EN}
C {devices/lab_pin.sym} 1520 1090 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 1520 1120 0 1 {name=l184 lab=VDD}
T {parallel pull-up} 1540 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1120 0 0 {name=MI7n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1090 0 1 {name=l185 lab=SEL7}
C {devices/lab_pin.sym} 1880 1120 0 0 {name=l186 lab=SELB7}
C {devices/lab_pin.sym} 1920 1150 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1920 1120 0 1 {name=l188 lab=VSS}
T {two select gates and 20 fF} 1940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1120 0 0 {name=MI7p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1150 0 1 {name=l189 lab=SEL7}
C {devices/lab_pin.sym} 2280 1120 0 0 {name=l190 lab=SELB7}
C {devices/lab_pin.sym} 2320 1090 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 2320 1120 0 1 {name=l192 lab=VDD}
T {2x n for equal edges} 2340 1140 0 0 0.2 0.2 {}
