v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=VREFP}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=VREFN}
C {devices/opin.sym} 0 60 0 0 {name=p3 lab=T1}
C {devices/opin.sym} 0 90 0 0 {name=p4 lab=T2}
C {devices/opin.sym} 0 120 0 0 {name=p5 lab=T3}
C {devices/opin.sym} 0 150 0 0 {name=p6 lab=T4}
C {devices/opin.sym} 0 180 0 0 {name=p7 lab=T5}
C {devices/opin.sym} 0 210 0 0 {name=p8 lab=T6}
C {devices/opin.sym} 0 240 0 0 {name=p9 lab=T7}
C {devices/opin.sym} 0 270 0 0 {name=p10 lab=T8}
C {devices/opin.sym} 0 300 0 0 {name=p11 lab=T9}
C {devices/opin.sym} 0 330 0 0 {name=p12 lab=T10}
C {devices/opin.sym} 0 360 0 0 {name=p13 lab=T11}
C {devices/opin.sym} 0 390 0 0 {name=p14 lab=T12}
C {devices/opin.sym} 0 420 0 0 {name=p15 lab=T13}
C {devices/opin.sym} 0 450 0 0 {name=p16 lab=T14}
C {devices/opin.sym} 0 480 0 0 {name=p17 lab=T15}
C {devices/opin.sym} 0 510 0 0 {name=p18 lab=T16}
C {devices/opin.sym} 0 540 0 0 {name=p19 lab=T17}
C {devices/opin.sym} 0 570 0 0 {name=p20 lab=T18}
C {devices/opin.sym} 0 600 0 0 {name=p21 lab=T19}
C {devices/opin.sym} 0 630 0 0 {name=p22 lab=T20}
C {devices/opin.sym} 0 660 0 0 {name=p23 lab=T21}
C {devices/opin.sym} 0 690 0 0 {name=p24 lab=T22}
C {devices/opin.sym} 0 720 0 0 {name=p25 lab=T23}
C {devices/opin.sym} 0 750 0 0 {name=p26 lab=T24}
C {devices/opin.sym} 0 780 0 0 {name=p27 lab=T25}
C {devices/opin.sym} 0 810 0 0 {name=p28 lab=T26}
C {devices/opin.sym} 0 840 0 0 {name=p29 lab=T27}
C {devices/opin.sym} 0 870 0 0 {name=p30 lab=T28}
C {devices/opin.sym} 0 900 0 0 {name=p31 lab=T29}
C {devices/opin.sym} 0 930 0 0 {name=p32 lab=T30}
C {devices/opin.sym} 0 960 0 0 {name=p33 lab=T31}
C {devices/iopin.sym} 0 990 0 0 {name=p34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=T1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=VREFN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R2 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l4 lab=T2}
C {devices/lab_pin.sym} 700 30 0 0 {name=l5 lab=T1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R3 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l7 lab=T3}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l8 lab=T2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l9 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R4 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l10 lab=T4}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l11 lab=T3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l12 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=R5 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l13 lab=T5}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l14 lab=T4}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l15 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 0 0 0 {name=R6 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l16 lab=T6}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l17 lab=T5}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l18 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 2340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=R7 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 130 0 0 {name=l19 lab=T7}
C {devices/lab_pin.sym} 300 190 0 0 {name=l20 lab=T6}
C {devices/lab_pin.sym} 280 160 0 0 {name=l21 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=R8 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 130 0 0 {name=l22 lab=T8}
C {devices/lab_pin.sym} 700 190 0 0 {name=l23 lab=T7}
C {devices/lab_pin.sym} 680 160 0 0 {name=l24 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 740 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 160 0 0 {name=R9 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l25 lab=T9}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l26 lab=T8}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l27 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 160 0 0 {name=R10 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l28 lab=T10}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l29 lab=T9}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l30 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 160 0 0 {name=R11 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l31 lab=T11}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l32 lab=T10}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l33 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 160 0 0 {name=R12 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 130 0 0 {name=l34 lab=T12}
C {devices/lab_pin.sym} 2300 190 0 0 {name=l35 lab=T11}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l36 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 2340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 320 0 0 {name=R13 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 290 0 0 {name=l37 lab=T13}
C {devices/lab_pin.sym} 300 350 0 0 {name=l38 lab=T12}
C {devices/lab_pin.sym} 280 320 0 0 {name=l39 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=R14 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 290 0 0 {name=l40 lab=T14}
C {devices/lab_pin.sym} 700 350 0 0 {name=l41 lab=T13}
C {devices/lab_pin.sym} 680 320 0 0 {name=l42 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 320 0 0 {name=R15 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l43 lab=T15}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l44 lab=T14}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l45 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 320 0 0 {name=R16 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l46 lab=T16}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l47 lab=T15}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l48 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 320 0 0 {name=R17 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 290 0 0 {name=l49 lab=T17}
C {devices/lab_pin.sym} 1900 350 0 0 {name=l50 lab=T16}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l51 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 320 0 0 {name=R18 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 290 0 0 {name=l52 lab=T18}
C {devices/lab_pin.sym} 2300 350 0 0 {name=l53 lab=T17}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l54 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 2340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 480 0 0 {name=R19 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 450 0 0 {name=l55 lab=T19}
C {devices/lab_pin.sym} 300 510 0 0 {name=l56 lab=T18}
C {devices/lab_pin.sym} 280 480 0 0 {name=l57 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 480 0 0 {name=R20 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 450 0 0 {name=l58 lab=T20}
C {devices/lab_pin.sym} 700 510 0 0 {name=l59 lab=T19}
C {devices/lab_pin.sym} 680 480 0 0 {name=l60 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 740 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 480 0 0 {name=R21 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l61 lab=T21}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l62 lab=T20}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l63 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 480 0 0 {name=R22 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 450 0 0 {name=l64 lab=T22}
C {devices/lab_pin.sym} 1500 510 0 0 {name=l65 lab=T21}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l66 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 480 0 0 {name=R23 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l67 lab=T23}
C {devices/lab_pin.sym} 1900 510 0 0 {name=l68 lab=T22}
C {devices/lab_pin.sym} 1880 480 0 0 {name=l69 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1940 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 480 0 0 {name=R24 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 450 0 0 {name=l70 lab=T24}
C {devices/lab_pin.sym} 2300 510 0 0 {name=l71 lab=T23}
C {devices/lab_pin.sym} 2280 480 0 0 {name=l72 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 2340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 640 0 0 {name=R25 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 610 0 0 {name=l73 lab=T25}
C {devices/lab_pin.sym} 300 670 0 0 {name=l74 lab=T24}
C {devices/lab_pin.sym} 280 640 0 0 {name=l75 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 640 0 0 {name=R26 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 610 0 0 {name=l76 lab=T26}
C {devices/lab_pin.sym} 700 670 0 0 {name=l77 lab=T25}
C {devices/lab_pin.sym} 680 640 0 0 {name=l78 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 640 0 0 {name=R27 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 610 0 0 {name=l79 lab=T27}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l80 lab=T26}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l81 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 640 0 0 {name=R28 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 610 0 0 {name=l82 lab=T28}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l83 lab=T27}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l84 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 640 0 0 {name=R29 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l85 lab=T29}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l86 lab=T28}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l87 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 1940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 640 0 0 {name=R30 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 610 0 0 {name=l88 lab=T30}
C {devices/lab_pin.sym} 2300 670 0 0 {name=l89 lab=T29}
C {devices/lab_pin.sym} 2280 640 0 0 {name=l90 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 2340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=R31 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 770 0 0 {name=l91 lab=T31}
C {devices/lab_pin.sym} 300 830 0 0 {name=l92 lab=T30}
C {devices/lab_pin.sym} 280 800 0 0 {name=l93 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=R32 W=4 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 770 0 0 {name=l94 lab=VREFP}
C {devices/lab_pin.sym} 700 830 0 0 {name=l95 lab=T31}
C {devices/lab_pin.sym} 680 800 0 0 {name=l96 lab=VSS}
T {4 x 16 um, about 1.6 kohm, draws a quarter} 740 820 0 0 0.2 0.2 {}
T {Segment k runs from tap k-1 to tap k. Every segment is the same 4 x 16 um bar, about 1.6 kohm, so heads match and the flash ladder draws a quarter of the subtractor ladder's current.} 0 -200 0 0 0.3 0.3 {}
