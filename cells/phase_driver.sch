v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=TRACK}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=STRC}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=AMP}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=STRF}
C {devices/opin.sym} 0 120 0 0 {name=p5 lab=PH1}
C {devices/opin.sym} 0 150 0 0 {name=p6 lab=PH1B}
C {devices/opin.sym} 0 180 0 0 {name=p7 lab=PH1E}
C {devices/opin.sym} 0 210 0 0 {name=p8 lab=PH1EB}
C {devices/opin.sym} 0 660 0 0 {name=p23 lab=PH2}
C {devices/opin.sym} 0 690 0 0 {name=p24 lab=PH2B}
C {devices/opin.sym} 0 240 0 0 {name=p9 lab=AMPR}
C {devices/opin.sym} 0 270 0 0 {name=p10 lab=AMPRB}
C {devices/opin.sym} 0 300 0 0 {name=p11 lab=AMPS}
C {devices/opin.sym} 0 330 0 0 {name=p12 lab=AMPSB}
C {devices/opin.sym} 0 360 0 0 {name=p13 lab=PA}
C {devices/opin.sym} 0 390 0 0 {name=p14 lab=PAB}
C {devices/opin.sym} 0 420 0 0 {name=p15 lab=PT}
C {devices/opin.sym} 0 450 0 0 {name=p16 lab=PTB}
C {devices/opin.sym} 0 600 0 0 {name=p21 lab=PTRB}
C {devices/opin.sym} 0 630 0 0 {name=p22 lab=PARB}
C {devices/opin.sym} 0 480 0 0 {name=p17 lab=STRCO}
C {devices/opin.sym} 0 510 0 0 {name=p18 lab=STRFO}
C {devices/iopin.sym} 0 540 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} 0 570 0 0 {name=p20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MDA1n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=ad1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=AMP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSS}
T {L=0.9 chain, about 1.2 ns} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MDA1p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 lab=ad1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=AMP}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
T {2x n for equal edges} 740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MDA2n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l9 lab=ad2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=ad1}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 lab=VSS}
T {long L for delay} 1140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MDA2p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l13 lab=ad2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=ad1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
T {2x n for equal edges} 1540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MDA3n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l17 lab=ad3}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l18 lab=ad2}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l20 lab=VSS}
T {long L for delay} 1940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MDA3p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l21 lab=ad3}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l22 lab=ad2}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l24 lab=VDD}
T {2x n for equal edges} 2340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MDA4n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l25 lab=ampd}
C {devices/lab_pin.sym} 280 160 0 0 {name=l26 lab=ad3}
C {devices/lab_pin.sym} 320 190 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 320 160 0 1 {name=l28 lab=VSS}
T {long L for delay} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=MDA4p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l29 lab=ampd}
C {devices/lab_pin.sym} 680 160 0 0 {name=l30 lab=ad3}
C {devices/lab_pin.sym} 720 130 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 720 160 0 1 {name=l32 lab=VDD}
T {2x n for equal edges} 740 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=MDT1n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l33 lab=td1}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l34 lab=TRACK}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l36 lab=VSS}
T {L=0.5 chain, about 0.5 ns} 1140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=MDT1p L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l37 lab=td1}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l38 lab=TRACK}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l40 lab=VDD}
T {2x n for equal edges} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MDT2n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l41 lab=td2}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l42 lab=td1}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1920 160 0 1 {name=l44 lab=VSS}
T {long L for delay} 1940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 160 0 0 {name=MDT2p L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 190 0 1 {name=l45 lab=td2}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l46 lab=td1}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l48 lab=VDD}
T {2x n for equal edges} 2340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MDT3n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l49 lab=td3}
C {devices/lab_pin.sym} 280 320 0 0 {name=l50 lab=td2}
C {devices/lab_pin.sym} 320 350 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 320 320 0 1 {name=l52 lab=VSS}
T {long L for delay} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=MDT3p L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 350 0 1 {name=l53 lab=td3}
C {devices/lab_pin.sym} 680 320 0 0 {name=l54 lab=td2}
C {devices/lab_pin.sym} 720 290 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 720 320 0 1 {name=l56 lab=VDD}
T {2x n for equal edges} 740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=MDT4n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l57 lab=trackd}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l58 lab=td3}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l60 lab=VSS}
T {long L for delay} 1140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=MDT4p L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l61 lab=trackd}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l62 lab=td3}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l64 lab=VDD}
T {2x n for equal edges} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MDS1n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l65 lab=sd1}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l66 lab=STRC}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l68 lab=VSS}
T {matches the TRACK chain} 1940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 320 0 0 {name=MDS1p L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l69 lab=sd1}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l70 lab=STRC}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l72 lab=VDD}
T {2x n for equal edges} 2340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MDS2n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 1 {name=l73 lab=sd2}
C {devices/lab_pin.sym} 280 480 0 0 {name=l74 lab=sd1}
C {devices/lab_pin.sym} 320 510 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 320 480 0 1 {name=l76 lab=VSS}
T {long L for delay} 340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=MDS2p L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 1 {name=l77 lab=sd2}
C {devices/lab_pin.sym} 680 480 0 0 {name=l78 lab=sd1}
C {devices/lab_pin.sym} 720 450 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 720 480 0 1 {name=l80 lab=VDD}
T {2x n for equal edges} 740 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=MDS3n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l81 lab=sd3}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l82 lab=sd2}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1120 480 0 1 {name=l84 lab=VSS}
T {long L for delay} 1140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=MDS3p L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l85 lab=sd3}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l86 lab=sd2}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l88 lab=VDD}
T {2x n for equal edges} 1540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 480 0 0 {name=MDS4n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l89 lab=strcd}
C {devices/lab_pin.sym} 1880 480 0 0 {name=l90 lab=sd3}
C {devices/lab_pin.sym} 1920 510 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l92 lab=VSS}
T {long L for delay} 1940 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 480 0 0 {name=MDS4p L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l93 lab=strcd}
C {devices/lab_pin.sym} 2280 480 0 0 {name=l94 lab=sd3}
C {devices/lab_pin.sym} 2320 450 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l96 lab=VDD}
T {2x n for equal edges} 2340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=MGRna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 610 0 1 {name=l97 lab=ampr_n}
C {devices/lab_pin.sym} 280 640 0 0 {name=l98 lab=AMP}
C {devices/lab_pin.sym} 320 670 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 320 640 0 1 {name=l100 lab=VSS}
T {AMPR = AMP or delayed AMP} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MGRnb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 1 {name=l101 lab=ampr_n}
C {devices/lab_pin.sym} 680 640 0 0 {name=l102 lab=ampd}
C {devices/lab_pin.sym} 720 670 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 720 640 0 1 {name=l104 lab=VSS}
T {minimum pull-down} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=MGRpa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l105 lab=GR_x}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l106 lab=AMP}
C {devices/lab_pin.sym} 1120 610 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1120 640 0 1 {name=l108 lab=VDD}
T {4x for the series stack} 1140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 640 0 0 {name=MGRpb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l109 lab=ampr_n}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l110 lab=ampd}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l111 lab=GR_x}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l112 lab=VDD}
T {4x for the series stack} 1540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 640 0 0 {name=MGSna L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 610 0 1 {name=l113 lab=amps_n}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l114 lab=AMP}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l115 lab=GS_x}
C {devices/lab_pin.sym} 1920 640 0 1 {name=l116 lab=VSS}
T {AMPS = AMP and delayed AMP} 1940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 640 0 0 {name=MGSnb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 610 0 1 {name=l117 lab=GS_x}
C {devices/lab_pin.sym} 2280 640 0 0 {name=l118 lab=ampd}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2320 640 0 1 {name=l120 lab=VSS}
T {2x for the series stack} 2340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MGSpa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 1 {name=l121 lab=amps_n}
C {devices/lab_pin.sym} 280 800 0 0 {name=l122 lab=AMP}
C {devices/lab_pin.sym} 320 770 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 320 800 0 1 {name=l124 lab=VDD}
T {parallel pull-up} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MGSpb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 830 0 1 {name=l125 lab=amps_n}
C {devices/lab_pin.sym} 680 800 0 0 {name=l126 lab=ampd}
C {devices/lab_pin.sym} 720 770 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 720 800 0 1 {name=l128 lab=VDD}
T {parallel pull-up} 740 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MGTNn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l129 lab=track_n}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l130 lab=TRACK}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l132 lab=VSS}
T {minimum size} 1140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MGTNp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l133 lab=track_n}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l134 lab=TRACK}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l136 lab=VDD}
T {2x n for equal edges} 1540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=MGRBn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l137 lab=ampr_i}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l138 lab=ampr_n}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l140 lab=VSS}
T {minimum size} 1940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=MGRBp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l141 lab=ampr_i}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l142 lab=ampr_n}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l144 lab=VDD}
T {2x n for equal edges} 2340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=MGEna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 1 {name=l145 lab=ph1e_i}
C {devices/lab_pin.sym} 280 960 0 0 {name=l146 lab=track_n}
C {devices/lab_pin.sym} 320 990 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 320 960 0 1 {name=l148 lab=VSS}
T {PH1E = TRACK and not AMPR} 340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=MGEnb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l149 lab=ph1e_i}
C {devices/lab_pin.sym} 680 960 0 0 {name=l150 lab=ampr_i}
C {devices/lab_pin.sym} 720 990 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 720 960 0 1 {name=l152 lab=VSS}
T {minimum pull-down} 740 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 960 0 0 {name=MGEpa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 990 0 1 {name=l153 lab=GE_x}
C {devices/lab_pin.sym} 1080 960 0 0 {name=l154 lab=track_n}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1120 960 0 1 {name=l156 lab=VDD}
T {4x for the series stack} 1140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 960 0 0 {name=MGEpb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l157 lab=ph1e_i}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l158 lab=ampr_i}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l159 lab=GE_x}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l160 lab=VDD}
T {4x for the series stack} 1540 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 960 0 0 {name=MGTna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l161 lab=tr_or_n}
C {devices/lab_pin.sym} 1880 960 0 0 {name=l162 lab=TRACK}
C {devices/lab_pin.sym} 1920 990 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1920 960 0 1 {name=l164 lab=VSS}
T {minimum pull-down} 1940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 960 0 0 {name=MGTnb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l165 lab=tr_or_n}
C {devices/lab_pin.sym} 2280 960 0 0 {name=l166 lab=trackd}
C {devices/lab_pin.sym} 2320 990 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2320 960 0 1 {name=l168 lab=VSS}
T {minimum pull-down} 2340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1120 0 0 {name=MGTpa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l169 lab=GT_x}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l170 lab=TRACK}
C {devices/lab_pin.sym} 320 1090 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l172 lab=VDD}
T {4x for the series stack} 340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1120 0 0 {name=MGTpb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l173 lab=tr_or_n}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l174 lab=trackd}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l175 lab=GT_x}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l176 lab=VDD}
T {4x for the series stack} 740 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1120 0 0 {name=MGPna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1090 0 1 {name=l177 lab=ph1_i}
C {devices/lab_pin.sym} 1080 1120 0 0 {name=l178 lab=tr_or_n}
C {devices/lab_pin.sym} 1120 1150 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1120 1120 0 1 {name=l180 lab=VSS}
T {PH1 ends 0.5 ns after PH1E} 1140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1120 0 0 {name=MGPnb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1090 0 1 {name=l181 lab=ph1_i}
C {devices/lab_pin.sym} 1480 1120 0 0 {name=l182 lab=ampr_i}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1520 1120 0 1 {name=l184 lab=VSS}
T {minimum pull-down} 1540 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1120 0 0 {name=MGPpa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1150 0 1 {name=l185 lab=GP_x}
C {devices/lab_pin.sym} 1880 1120 0 0 {name=l186 lab=tr_or_n}
C {devices/lab_pin.sym} 1920 1090 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1920 1120 0 1 {name=l188 lab=VDD}
T {4x for the series stack} 1940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1120 0 0 {name=MGPpb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1150 0 1 {name=l189 lab=ph1_i}
C {devices/lab_pin.sym} 2280 1120 0 0 {name=l190 lab=ampr_i}
C {devices/lab_pin.sym} 2320 1090 0 1 {name=l191 lab=GP_x}
C {devices/lab_pin.sym} 2320 1120 0 1 {name=l192 lab=VDD}
T {4x for the series stack} 2340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1280 0 0 {name=MBP11n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l193 lab=ph1b_x}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l194 lab=ph1_i}
C {devices/lab_pin.sym} 320 1310 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l196 lab=VSS}
T {third of the last stage} 340 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1280 0 0 {name=MBP11p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1310 0 1 {name=l197 lab=ph1b_x}
C {devices/lab_pin.sym} 680 1280 0 0 {name=l198 lab=ph1_i}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l200 lab=VDD}
T {2x n for equal edges} 740 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1280 0 0 {name=MBP12n L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l201 lab=PH1}
C {devices/lab_pin.sym} 1080 1280 0 0 {name=l202 lab=ph1b_x}
C {devices/lab_pin.sym} 1120 1310 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l204 lab=VSS}
T {2 bootstraps, 16 bus n gates, 20 fF line} 1140 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1280 0 0 {name=MBP12p L=0.15 W=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1310 0 1 {name=l205 lab=PH1}
C {devices/lab_pin.sym} 1480 1280 0 0 {name=l206 lab=ph1b_x}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 1520 1280 0 1 {name=l208 lab=VDD}
T {2x n for equal edges} 1540 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1280 0 0 {name=MBP1Cn L=0.15 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1250 0 1 {name=l209 lab=PH1B}
C {devices/lab_pin.sym} 1880 1280 0 0 {name=l210 lab=PH1}
C {devices/lab_pin.sym} 1920 1310 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1920 1280 0 1 {name=l212 lab=VSS}
T {16 bus p gates, 1.1 pF} 1940 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1280 0 0 {name=MBP1Cp L=0.15 W=24 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1310 0 1 {name=l213 lab=PH1B}
C {devices/lab_pin.sym} 2280 1280 0 0 {name=l214 lab=PH1}
C {devices/lab_pin.sym} 2320 1250 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 2320 1280 0 1 {name=l216 lab=VDD}
T {2x n for equal edges} 2340 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1440 0 0 {name=MBE1n L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l217 lab=ph1eb_x}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l218 lab=ph1e_i}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l220 lab=VSS}
T {half of the last stage} 340 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1440 0 0 {name=MBE1p L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l221 lab=ph1eb_x}
C {devices/lab_pin.sym} 680 1440 0 0 {name=l222 lab=ph1e_i}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 720 1440 0 1 {name=l224 lab=VDD}
T {2x n for equal edges} 740 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1440 0 0 {name=MBE2n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1410 0 1 {name=l225 lab=PH1E}
C {devices/lab_pin.sym} 1080 1440 0 0 {name=l226 lab=ph1eb_x}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 1120 1440 0 1 {name=l228 lab=VSS}
T {16 inner-node switches} 1140 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1440 0 0 {name=MBE2p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l229 lab=PH1E}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=l230 lab=ph1eb_x}
C {devices/lab_pin.sym} 1520 1410 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1520 1440 0 1 {name=l232 lab=VDD}
T {2x n for equal edges} 1540 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1440 0 0 {name=MBECn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1410 0 1 {name=l233 lab=PH1EB}
C {devices/lab_pin.sym} 1880 1440 0 0 {name=l234 lab=PH1E}
C {devices/lab_pin.sym} 1920 1470 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1920 1440 0 1 {name=l236 lab=VSS}
T {sized for its load} 1940 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1440 0 0 {name=MBECp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1470 0 1 {name=l237 lab=PH1EB}
C {devices/lab_pin.sym} 2280 1440 0 0 {name=l238 lab=PH1E}
C {devices/lab_pin.sym} 2320 1410 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 2320 1440 0 1 {name=l240 lab=VDD}
T {2x n for equal edges} 2340 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MBR1n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l241 lab=AMPR}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l242 lab=ampr_n}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l244 lab=VSS}
T {half of the last stage} 340 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1600 0 0 {name=MBR1p L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l245 lab=AMPR}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l246 lab=ampr_n}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l248 lab=VDD}
T {2x n for equal edges} 740 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1600 0 0 {name=MBR2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l249 lab=AMPRB}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l250 lab=AMPR}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l252 lab=VSS}
T {RA reset switches} 1140 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MBR2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l253 lab=AMPRB}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l254 lab=AMPR}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l255 lab=VDD}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l256 lab=VDD}
T {2x n for equal edges} 1540 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1600 0 0 {name=MBS1n L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1570 0 1 {name=l257 lab=AMPS}
C {devices/lab_pin.sym} 1880 1600 0 0 {name=l258 lab=amps_n}
C {devices/lab_pin.sym} 1920 1630 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 1920 1600 0 1 {name=l260 lab=VSS}
T {half of the last stage} 1940 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1600 0 0 {name=MBS1p L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1630 0 1 {name=l261 lab=AMPS}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l262 lab=amps_n}
C {devices/lab_pin.sym} 2320 1570 0 1 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 2320 1600 0 1 {name=l264 lab=VDD}
T {2x n for equal edges} 2340 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1760 0 0 {name=MBS2n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l265 lab=AMPSB}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l266 lab=AMPS}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 320 1760 0 1 {name=l268 lab=VSS}
T {8 Cr shorts, bus short, select} 340 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1760 0 0 {name=MBS2p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1790 0 1 {name=l269 lab=AMPSB}
C {devices/lab_pin.sym} 680 1760 0 0 {name=l270 lab=AMPS}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 720 1760 0 1 {name=l272 lab=VDD}
T {2x n for equal edges} 740 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1760 0 0 {name=MBA1n L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1730 0 1 {name=l273 lab=PA}
C {devices/lab_pin.sym} 1080 1760 0 0 {name=l274 lab=pad}
C {devices/lab_pin.sym} 1120 1790 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 1120 1760 0 1 {name=l276 lab=VSS}
T {half of the last stage} 1140 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1760 0 0 {name=MBA1p L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l277 lab=PA}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=l278 lab=pad}
C {devices/lab_pin.sym} 1520 1730 0 1 {name=l279 lab=VDD}
C {devices/lab_pin.sym} 1520 1760 0 1 {name=l280 lab=VDD}
T {2x n for equal edges} 1540 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1760 0 0 {name=MBA2n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1730 0 1 {name=l281 lab=PAB}
C {devices/lab_pin.sym} 1880 1760 0 0 {name=l282 lab=PA}
C {devices/lab_pin.sym} 1920 1790 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 1920 1760 0 1 {name=l284 lab=VSS}
T {38 comparators, 50 fF line} 1940 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1760 0 0 {name=MBA2p L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1790 0 1 {name=l285 lab=PAB}
C {devices/lab_pin.sym} 2280 1760 0 0 {name=l286 lab=PA}
C {devices/lab_pin.sym} 2320 1730 0 1 {name=l287 lab=VDD}
C {devices/lab_pin.sym} 2320 1760 0 1 {name=l288 lab=VDD}
T {2x n for equal edges} 2340 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1920 0 0 {name=MBT1n L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1890 0 1 {name=l289 lab=PTB}
C {devices/lab_pin.sym} 280 1920 0 0 {name=l290 lab=ptd}
C {devices/lab_pin.sym} 320 1950 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 320 1920 0 1 {name=l292 lab=VSS}
T {half of the last stage} 340 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1920 0 0 {name=MBT1p L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1950 0 1 {name=l293 lab=PTB}
C {devices/lab_pin.sym} 680 1920 0 0 {name=l294 lab=ptd}
C {devices/lab_pin.sym} 720 1890 0 1 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 720 1920 0 1 {name=l296 lab=VDD}
T {2x n for equal edges} 740 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1920 0 0 {name=MBT2n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1890 0 1 {name=l297 lab=PT}
C {devices/lab_pin.sym} 1080 1920 0 0 {name=l298 lab=PTB}
C {devices/lab_pin.sym} 1120 1950 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 1120 1920 0 1 {name=l300 lab=VSS}
T {PT high while AMPR is low} 1140 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1920 0 0 {name=MBT2p L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1950 0 1 {name=l301 lab=PT}
C {devices/lab_pin.sym} 1480 1920 0 0 {name=l302 lab=PTB}
C {devices/lab_pin.sym} 1520 1890 0 1 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 1520 1920 0 1 {name=l304 lab=VDD}
T {2x n for equal edges} 1540 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1920 0 0 {name=MBC1n L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1890 0 1 {name=l305 lab=strc_x}
C {devices/lab_pin.sym} 1880 1920 0 0 {name=l306 lab=strcd}
C {devices/lab_pin.sym} 1920 1950 0 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 1920 1920 0 1 {name=l308 lab=VSS}
T {half of the last stage} 1940 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1920 0 0 {name=MBC1p L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1950 0 1 {name=l309 lab=strc_x}
C {devices/lab_pin.sym} 2280 1920 0 0 {name=l310 lab=strcd}
C {devices/lab_pin.sym} 2320 1890 0 1 {name=l311 lab=VDD}
C {devices/lab_pin.sym} 2320 1920 0 1 {name=l312 lab=VDD}
T {2x n for equal edges} 2340 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2080 0 0 {name=MBC2n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l313 lab=STRCO}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l314 lab=strc_x}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l316 lab=VSS}
T {7 latches, 50 fF line} 340 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2080 0 0 {name=MBC2p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2110 0 1 {name=l317 lab=STRCO}
C {devices/lab_pin.sym} 680 2080 0 0 {name=l318 lab=strc_x}
C {devices/lab_pin.sym} 720 2050 0 1 {name=l319 lab=VDD}
C {devices/lab_pin.sym} 720 2080 0 1 {name=l320 lab=VDD}
T {2x n for equal edges} 740 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2080 0 0 {name=MBF1n L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2050 0 1 {name=l321 lab=strf_x}
C {devices/lab_pin.sym} 1080 2080 0 0 {name=l322 lab=STRF}
C {devices/lab_pin.sym} 1120 2110 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 1120 2080 0 1 {name=l324 lab=VSS}
T {half of the last stage} 1140 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2080 0 0 {name=MBF1p L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2110 0 1 {name=l325 lab=strf_x}
C {devices/lab_pin.sym} 1480 2080 0 0 {name=l326 lab=STRF}
C {devices/lab_pin.sym} 1520 2050 0 1 {name=l327 lab=VDD}
C {devices/lab_pin.sym} 1520 2080 0 1 {name=l328 lab=VDD}
T {2x n for equal edges} 1540 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2080 0 0 {name=MBF2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2050 0 1 {name=l329 lab=STRFO}
C {devices/lab_pin.sym} 1880 2080 0 0 {name=l330 lab=strf_x}
C {devices/lab_pin.sym} 1920 2110 0 1 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 1920 2080 0 1 {name=l332 lab=VSS}
T {31 latches, 50 fF line} 1940 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2080 0 0 {name=MBF2p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2110 0 1 {name=l333 lab=STRFO}
C {devices/lab_pin.sym} 2280 2080 0 0 {name=l334 lab=strf_x}
C {devices/lab_pin.sym} 2320 2050 0 1 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 2320 2080 0 1 {name=l336 lab=VDD}
T {2x n for equal edges} 2340 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2240 0 0 {name=MDQ1n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2210 0 1 {name=l337 lab=qt1}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l338 lab=ampr_n}
C {devices/lab_pin.sym} 320 2270 0 1 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 320 2240 0 1 {name=l340 lab=VSS}
T {L=0.9 chain, about 1.2 ns} 340 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2240 0 0 {name=MDQ1p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2210 0 1 {name=l341 lab=VDD}
C {devices/lab_pin.sym} 680 2240 0 0 {name=l342 lab=ampr_n}
C {devices/lab_pin.sym} 720 2270 0 1 {name=l343 lab=qt1}
C {devices/lab_pin.sym} 720 2240 0 1 {name=l344 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2240 0 0 {name=MDQ2n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2210 0 1 {name=l345 lab=qt2}
C {devices/lab_pin.sym} 1080 2240 0 0 {name=l346 lab=qt1}
C {devices/lab_pin.sym} 1120 2270 0 1 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 1120 2240 0 1 {name=l348 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2240 0 0 {name=MDQ2p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2210 0 1 {name=l349 lab=VDD}
C {devices/lab_pin.sym} 1480 2240 0 0 {name=l350 lab=qt1}
C {devices/lab_pin.sym} 1520 2270 0 1 {name=l351 lab=qt2}
C {devices/lab_pin.sym} 1520 2240 0 1 {name=l352 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2240 0 0 {name=MDQ3n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2210 0 1 {name=l353 lab=qt3}
C {devices/lab_pin.sym} 1880 2240 0 0 {name=l354 lab=qt2}
C {devices/lab_pin.sym} 1920 2270 0 1 {name=l355 lab=VSS}
C {devices/lab_pin.sym} 1920 2240 0 1 {name=l356 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2240 0 0 {name=MDQ3p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2210 0 1 {name=l357 lab=VDD}
C {devices/lab_pin.sym} 2280 2240 0 0 {name=l358 lab=qt2}
C {devices/lab_pin.sym} 2320 2270 0 1 {name=l359 lab=qt3}
C {devices/lab_pin.sym} 2320 2240 0 1 {name=l360 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=MDQ4n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l361 lab=ptd}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l362 lab=qt3}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l363 lab=VSS}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l364 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 2400 0 0 {name=MDQ4p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l365 lab=VDD}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l366 lab=qt3}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l367 lab=ptd}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l368 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2400 0 0 {name=MDW1n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2370 0 1 {name=l369 lab=qa1}
C {devices/lab_pin.sym} 1080 2400 0 0 {name=l370 lab=amps_n}
C {devices/lab_pin.sym} 1120 2430 0 1 {name=l371 lab=VSS}
C {devices/lab_pin.sym} 1120 2400 0 1 {name=l372 lab=VSS}
T {L=0.9 chain, about 1.2 ns} 1140 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=MDW1p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 0 1 {name=l373 lab=VDD}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l374 lab=amps_n}
C {devices/lab_pin.sym} 1520 2430 0 1 {name=l375 lab=qa1}
C {devices/lab_pin.sym} 1520 2400 0 1 {name=l376 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2400 0 0 {name=MDW2n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2370 0 1 {name=l377 lab=qa2}
C {devices/lab_pin.sym} 1880 2400 0 0 {name=l378 lab=qa1}
C {devices/lab_pin.sym} 1920 2430 0 1 {name=l379 lab=VSS}
C {devices/lab_pin.sym} 1920 2400 0 1 {name=l380 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2400 0 0 {name=MDW2p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2370 0 1 {name=l381 lab=VDD}
C {devices/lab_pin.sym} 2280 2400 0 0 {name=l382 lab=qa1}
C {devices/lab_pin.sym} 2320 2430 0 1 {name=l383 lab=qa2}
C {devices/lab_pin.sym} 2320 2400 0 1 {name=l384 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 2560 0 0 {name=MDW3n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2530 0 1 {name=l385 lab=qa3}
C {devices/lab_pin.sym} 280 2560 0 0 {name=l386 lab=qa2}
C {devices/lab_pin.sym} 320 2590 0 1 {name=l387 lab=VSS}
C {devices/lab_pin.sym} 320 2560 0 1 {name=l388 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 2560 0 0 {name=MDW3p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2530 0 1 {name=l389 lab=VDD}
C {devices/lab_pin.sym} 680 2560 0 0 {name=l390 lab=qa2}
C {devices/lab_pin.sym} 720 2590 0 1 {name=l391 lab=qa3}
C {devices/lab_pin.sym} 720 2560 0 1 {name=l392 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2560 0 0 {name=MDW4n L=0.9 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2530 0 1 {name=l393 lab=pad}
C {devices/lab_pin.sym} 1080 2560 0 0 {name=l394 lab=qa3}
C {devices/lab_pin.sym} 1120 2590 0 1 {name=l395 lab=VSS}
C {devices/lab_pin.sym} 1120 2560 0 1 {name=l396 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2560 0 0 {name=MDW4p L=0.9 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2530 0 1 {name=l397 lab=VDD}
C {devices/lab_pin.sym} 1480 2560 0 0 {name=l398 lab=qa3}
C {devices/lab_pin.sym} 1520 2590 0 1 {name=l399 lab=pad}
C {devices/lab_pin.sym} 1520 2560 0 1 {name=l400 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2560 0 0 {name=MBQ1n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2530 0 1 {name=l401 lab=PTRB}
C {devices/lab_pin.sym} 1880 2560 0 0 {name=l402 lab=ampr_n}
C {devices/lab_pin.sym} 1920 2590 0 1 {name=l403 lab=VSS}
C {devices/lab_pin.sym} 1920 2560 0 1 {name=l404 lab=VSS}
T {fine reset, undelayed} 1940 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2560 0 0 {name=MBQ1p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2530 0 1 {name=l405 lab=VDD}
C {devices/lab_pin.sym} 2280 2560 0 0 {name=l406 lab=ampr_n}
C {devices/lab_pin.sym} 2320 2590 0 1 {name=l407 lab=PTRB}
C {devices/lab_pin.sym} 2320 2560 0 1 {name=l408 lab=VDD}
T {2x n for equal edges} 2340 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2720 0 0 {name=MBW1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2690 0 1 {name=l409 lab=pa_e}
C {devices/lab_pin.sym} 280 2720 0 0 {name=l410 lab=amps_n}
C {devices/lab_pin.sym} 320 2750 0 1 {name=l411 lab=VSS}
C {devices/lab_pin.sym} 320 2720 0 1 {name=l412 lab=VSS}
T {coarse reset, undelayed} 340 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2720 0 0 {name=MBW1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2690 0 1 {name=l413 lab=VDD}
C {devices/lab_pin.sym} 680 2720 0 0 {name=l414 lab=amps_n}
C {devices/lab_pin.sym} 720 2750 0 1 {name=l415 lab=pa_e}
C {devices/lab_pin.sym} 720 2720 0 1 {name=l416 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2720 0 0 {name=MBW2n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2690 0 1 {name=l417 lab=PARB}
C {devices/lab_pin.sym} 1080 2720 0 0 {name=l418 lab=pa_e}
C {devices/lab_pin.sym} 1120 2750 0 1 {name=l419 lab=VSS}
C {devices/lab_pin.sym} 1120 2720 0 1 {name=l420 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2720 0 0 {name=MBW2p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2690 0 1 {name=l421 lab=VDD}
C {devices/lab_pin.sym} 1480 2720 0 0 {name=l422 lab=pa_e}
C {devices/lab_pin.sym} 1520 2750 0 1 {name=l423 lab=PARB}
C {devices/lab_pin.sym} 1520 2720 0 1 {name=l424 lab=VDD}
T {2x n for equal edges} 1540 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2880 0 0 {name=MGHin L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2850 0 1 {name=l425 lab=ph1_late}
C {devices/lab_pin.sym} 280 2880 0 0 {name=l426 lab=PH1B}
C {devices/lab_pin.sym} 320 2910 0 1 {name=l427 lab=VSS}
C {devices/lab_pin.sym} 320 2880 0 1 {name=l428 lab=VSS}
T {PH1 rebuilt from PH1B, the slower bus line} 340 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2880 0 0 {name=MGHip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2910 0 1 {name=l429 lab=ph1_late}
C {devices/lab_pin.sym} 680 2880 0 0 {name=l430 lab=PH1B}
C {devices/lab_pin.sym} 720 2850 0 1 {name=l431 lab=VDD}
C {devices/lab_pin.sym} 720 2880 0 1 {name=l432 lab=VDD}
T {2x n for equal edges} 740 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2880 0 0 {name=MGHna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2850 0 1 {name=l433 lab=ph2_i}
C {devices/lab_pin.sym} 1080 2880 0 0 {name=l434 lab=TRACK}
C {devices/lab_pin.sym} 1120 2910 0 1 {name=l435 lab=VSS}
C {devices/lab_pin.sym} 1120 2880 0 1 {name=l436 lab=VSS}
T {PH2 = TRACK nor PH1} 1140 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2880 0 0 {name=MGHnb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2850 0 1 {name=l437 lab=ph2_i}
C {devices/lab_pin.sym} 1480 2880 0 0 {name=l438 lab=ph1_late}
C {devices/lab_pin.sym} 1520 2910 0 1 {name=l439 lab=VSS}
C {devices/lab_pin.sym} 1520 2880 0 1 {name=l440 lab=VSS}
T {minimum pull-down} 1540 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2880 0 0 {name=MGHpa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2910 0 1 {name=l441 lab=GH_x}
C {devices/lab_pin.sym} 1880 2880 0 0 {name=l442 lab=TRACK}
C {devices/lab_pin.sym} 1920 2850 0 1 {name=l443 lab=VDD}
C {devices/lab_pin.sym} 1920 2880 0 1 {name=l444 lab=VDD}
T {4x for the series stack} 1940 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2880 0 0 {name=MGHpb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2910 0 1 {name=l445 lab=ph2_i}
C {devices/lab_pin.sym} 2280 2880 0 0 {name=l446 lab=ph1_late}
C {devices/lab_pin.sym} 2320 2850 0 1 {name=l447 lab=GH_x}
C {devices/lab_pin.sym} 2320 2880 0 1 {name=l448 lab=VDD}
T {4x for the series stack} 2340 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3040 0 0 {name=MBH1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3010 0 1 {name=l449 lab=ph2b_x}
C {devices/lab_pin.sym} 280 3040 0 0 {name=l450 lab=ph2_i}
C {devices/lab_pin.sym} 320 3070 0 1 {name=l451 lab=VSS}
C {devices/lab_pin.sym} 320 3040 0 1 {name=l452 lab=VSS}
T {third of the last stage} 340 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3040 0 0 {name=MBH1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3070 0 1 {name=l453 lab=ph2b_x}
C {devices/lab_pin.sym} 680 3040 0 0 {name=l454 lab=ph2_i}
C {devices/lab_pin.sym} 720 3010 0 1 {name=l455 lab=VDD}
C {devices/lab_pin.sym} 720 3040 0 1 {name=l456 lab=VDD}
T {2x n for equal edges} 740 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3040 0 0 {name=MBH2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3010 0 1 {name=l457 lab=PH2}
C {devices/lab_pin.sym} 1080 3040 0 0 {name=l458 lab=ph2b_x}
C {devices/lab_pin.sym} 1120 3070 0 1 {name=l459 lab=VSS}
C {devices/lab_pin.sym} 1120 3040 0 1 {name=l460 lab=VSS}
T {16 tap n gates, 50 fF line} 1140 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3040 0 0 {name=MBH2p L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3070 0 1 {name=l461 lab=PH2}
C {devices/lab_pin.sym} 1480 3040 0 0 {name=l462 lab=ph2b_x}
C {devices/lab_pin.sym} 1520 3010 0 1 {name=l463 lab=VDD}
C {devices/lab_pin.sym} 1520 3040 0 1 {name=l464 lab=VDD}
T {2x n for equal edges} 1540 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3040 0 0 {name=MBHCn L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3010 0 1 {name=l465 lab=PH2B}
C {devices/lab_pin.sym} 1880 3040 0 0 {name=l466 lab=PH2}
C {devices/lab_pin.sym} 1920 3070 0 1 {name=l467 lab=VSS}
C {devices/lab_pin.sym} 1920 3040 0 1 {name=l468 lab=VSS}
T {16 tap p gates, 50 fF line} 1940 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3040 0 0 {name=MBHCp L=0.15 W=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 3070 0 1 {name=l469 lab=PH2B}
C {devices/lab_pin.sym} 2280 3040 0 0 {name=l470 lab=PH2}
C {devices/lab_pin.sym} 2320 3010 0 1 {name=l471 lab=VDD}
C {devices/lab_pin.sym} 2320 3040 0 1 {name=l472 lab=VDD}
T {2x n for equal edges} 2340 3060 0 0 0.2 0.2 {}
