v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 100 0 1 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 100 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 560 100 0 1 {name=l2 lab=PHREF}
N 520 70 520 40 {}
N 520 130 520 160 {}
T {lvt, no dead zone at 1.62 V} 510 127 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 100 2 0 {name=M2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 100 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 760 100 0 1 {name=l4 lab=PHREFB}
N 720 70 720 40 {}
N 720 130 720 160 {}
N 520 160 800 160 {}
N 120 40 720 40 {}
C {devices/lab_wire.sym} 720 40 0 1 {name=l5 lab=AP}
T {lvt at its minimum L} 710 127 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 100 0 1 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 100 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 160 100 0 1 {name=l7 lab=PHSIG}
N 120 70 120 40 {}
N 120 130 120 190 {}
T {minimum width for
low SIG load} 110 127 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 100 2 0 {name=M4 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 100 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 360 100 0 1 {name=l9 lab=PHSIGB}
N 320 70 320 40 {}
N 320 130 320 190 {}
N 120 190 800 190 {}
T {2x n width} 310 127 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -540 100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -520 100 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -560 100 0 0 {name=l11 lab=PHREF}
N -520 40 -520 70 {}
N -520 160 -520 130 {}
T {as M1} -510 127 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 100 2 1 {name=M6 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -720 100 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -760 100 0 0 {name=l13 lab=PHREFB}
N -720 40 -720 70 {}
N -720 160 -720 130 {}
N -800 160 -520 160 {}
N -720 40 -120 40 {}
C {devices/lab_wire.sym} -720 40 0 0 {name=l14 lab=AN}
T {as M2} -710 127 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 100 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -120 100 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -160 100 0 0 {name=l16 lab=PHSIG}
N -120 40 -120 70 {}
N -120 190 -120 130 {}
T {as M3} -110 127 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 100 2 1 {name=M8 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -320 100 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -360 100 0 0 {name=l18 lab=PHSIGB}
N -320 40 -320 70 {}
N -320 190 -320 130 {}
N -800 190 -120 190 {}
T {as M4} -310 127 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -20 0 0 {name=C1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
N 120 10 120 40 {}
N 120 -50 120 -110 {}
C {devices/lab_wire.sym} 120 -110 0 1 {name=l19 lab=GP}
T {49 fF for attenuation 0.8, top plate on gate} 135 15 0 0 0.2 0.2 {}
T {INPUT SWITCHES} -120 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -20 0 1 {name=C2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
N -120 40 -120 10 {}
N -120 -110 -120 -50 {}
C {devices/lab_wire.sym} -120 -110 0 0 {name=l20 lab=GN}
T {49 fF for attenuation 0.8, top plate on gate} -135 15 0 1 0.2 0.2 {}
N -880 -110 -120 -110 {}
N -880 -110 -880 300 {}
N -880 300 1300 300 {}
N 1300 300 2060 300 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 -140 2 1 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -140 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l22 lab=PHRSTB}
N 1100 -170 1100 -380 {}
N 1100 -380 3560 -380 {}
C {devices/lab_wire.sym} 1100 -380 0 1 {name=l23 lab=DN}
N 1100 -250 1020 -250 {}
N 950 -110 1100 -110 {}
N 1100 -110 1260 -110 {}
T {own phase, opens 1 ns
before the tap switches} 1105 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 -140 2 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -140 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1940 -140 0 1 {name=l25 lab=PHRSTB}
N 2060 300 2060 -110 {}
N 2060 -110 1900 -110 {}
N 1900 -110 1740 -110 {}
N 1900 -170 2140 -170 {}
N 2140 -170 2200 -170 {}
N 2200 -170 2200 80 {}
N 2200 80 2600 80 {}
C {devices/lab_wire.sym} 2200 -170 0 1 {name=l26 lab=DP}
T {as M9, W=1 so that the
auto-zero settles at ss_cold} 1895 -290 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -110 0 0 {name=M11 L=0.35 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=l27 lab=VSS}
N 1100 -170 1300 -170 {}
N 1300 -170 1300 -140 {}
N 1300 -80 1300 -40 {}
T {lvt for tail headroom at ss,
small for low gate cap} 1310 -83 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -110 0 1 {name=M12 L=0.35 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -110 0 0 {name=l28 lab=VSS}
N 1700 -170 1900 -170 {}
N 1700 -170 1700 -140 {}
N 1700 -80 1700 -40 {}
N 1300 -40 1700 -40 {}
T {offset stored on C1 and C2} 1690 -83 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 10 0 0 {name=M13 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 10 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l30 lab=VSS}
N 1500 -20 1500 -40 {}
N 1500 40 1500 70 {}
N 1420 10 1460 10 {}
T {2x the VB diode for 20 uA} 1510 37 0 0 0.2 0.2 {}
T {PREAMPLIFIER} 1410 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -230 0 0 {name=R1 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -230 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l32 lab=VDD}
N 1300 -300 1700 -300 {}
N 1300 -300 1300 -260 {}
N 1300 -200 1300 -170 {}
T {56 kohm, 0.55 V drop for gain near 7} 1315 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -230 0 1 {name=R2 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l33 lab=VSS}
N 1700 -300 1700 -260 {}
N 1700 -200 1700 -170 {}
T {as R1} 1685 -195 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 190 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 190 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 2720 190 0 0 {name=l35 lab=STROBE}
C {devices/lab_pin.sym} 2760 250 0 1 {name=l36 lab=VSS}
N 2760 160 2760 140 {}
N 2760 220 2760 250 {}
T {fast first discharge} 2770 217 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 80 0 0 {name=M15 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 80 0 1 {name=l37 lab=VSS}
N 2640 -30 2640 50 {}
N 2640 110 2640 140 {}
T {area for latch offset} 2650 107 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 80 0 1 {name=M16 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 80 0 0 {name=l38 lab=VSS}
N 2880 -30 2880 50 {}
N 2880 110 2880 140 {}
N 2640 140 2880 140 {}
N 3560 -380 3560 80 {}
N 3560 80 2920 80 {}
T {as M15} 2870 107 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -60 0 1 {name=M17 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -60 0 0 {name=l39 lab=VSS}
N 2680 -200 2680 -60 {}
T {long L for latch offset} 2630 -33 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -60 0 0 {name=M18 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -60 0 1 {name=l40 lab=VSS}
N 2840 -200 2840 -60 {}
T {as M17} 2890 -33 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -200 0 1 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=l41 lab=VDD}
N 2640 -300 2640 -230 {}
N 2640 -170 2640 -150 {}
N 2640 -150 2640 -90 {}
N 2640 -150 2840 -150 {}
T {minimum size, low node cap} 2630 -173 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -200 0 1 {name=l42 lab=VDD}
N 2880 -300 2880 -230 {}
N 2880 -170 2880 -110 {}
N 2880 -110 2880 -90 {}
N 2680 -110 2880 -110 {}
T {as M19} 2890 -173 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -200 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 2320 -200 0 0 {name=l44 lab=STROBE}
C {devices/lab_pin.sym} 2360 -300 0 0 {name=l45 lab=VDD}
N 2360 -300 3160 -300 {}
N 2360 -300 2360 -230 {}
N 2360 -170 2360 -150 {}
N 2360 -150 2500 -150 {}
N 2500 -150 2640 -150 {}
N 2360 -150 2360 300 {}
N 2360 300 3740 300 {}
T {reset has 12 ns} 2370 -173 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -200 0 1 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -200 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 3200 -200 0 1 {name=l47 lab=STROBE}
N 3160 -300 3160 -230 {}
N 3160 -170 3160 -110 {}
N 2880 -110 3060 -110 {}
N 3060 -110 3160 -110 {}
N 3160 -110 3320 -110 {}
T {as M21} 3150 -173 0 1 0.2 0.2 {}
T {LATCH} 2720 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -60 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -60 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 3780 0 0 1 {name=l49 lab=VSS}
N 3740 -200 3740 -60 {}
N 3740 300 3740 -60 {}
N 3780 -30 3780 0 {}
N 3780 -130 3780 -90 {}
N 3780 -130 3900 -130 {}
T {drives 20 fF} 3790 -33 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -200 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -200 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 3780 -260 0 1 {name=l51 lab=VDD}
N 3780 -230 3780 -260 {}
N 3780 -170 3780 -130 {}
T {2x n width} 3790 -173 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 -60 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -60 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 3360 0 0 1 {name=l53 lab=VSS}
N 3320 -200 3320 -60 {}
N 3360 -170 3360 -90 {}
N 3360 -30 3360 0 {}
T {dummy, equal load on QP} 3370 -33 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -200 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -200 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 3360 -260 0 1 {name=l55 lab=VDD}
N 3360 -230 3360 -260 {}
T {dummy} 3370 -173 0 0 0.2 0.2 {}
T {OUTPUT} 3720 -470 0 0 0.3 0.3 {}
C {devices/capa.sym} 950 -80 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} 950 -50 0 1 {name=l56 lab=VSS}
N 120 -110 950 -110 {}
C {devices/capa.sym} 1300 330 0 0 {name=Cw2 m=1 value=2f}
C {devices/lab_pin.sym} 1300 360 0 1 {name=l57 lab=VSS}
C {devices/capa.sym} 2140 -140 0 0 {name=Cw3 m=1 value=2f}
C {devices/lab_pin.sym} 2140 -110 0 1 {name=l58 lab=VSS}
C {devices/capa.sym} 1020 -220 0 0 {name=Cw4 m=1 value=2f}
C {devices/lab_pin.sym} 1020 -190 0 0 {name=l59 lab=VSS}
C {devices/capa.sym} 3060 -80 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} 3060 -50 0 1 {name=l60 lab=VSS}
C {devices/capa.sym} 2500 -120 0 0 {name=Cw6 m=1 value=2f}
C {devices/lab_pin.sym} 2500 -90 0 1 {name=l61 lab=VSS}
T {Cw1 to Cw6 are 2 fF wire estimates on high-impedance and fast nodes} -880 420 0 0 0.2 0.2 {}
C {devices/ipin.sym} 800 190 0 1 {name=p1 lab=SIGP}
C {devices/ipin.sym} -800 190 0 0 {name=p2 lab=SIGN}
C {devices/ipin.sym} 800 160 0 1 {name=p3 lab=TAPP}
C {devices/ipin.sym} -800 160 0 0 {name=p4 lab=TAPN}
C {devices/ipin.sym} -860 500 0 0 {name=p5 lab=PHREF}
C {devices/ipin.sym} -860 530 0 0 {name=p6 lab=PHREFB}
C {devices/ipin.sym} -860 710 0 0 {name=p14 lab=PHRSTB}
C {devices/ipin.sym} -860 560 0 0 {name=p7 lab=PHSIG}
C {devices/ipin.sym} -860 590 0 0 {name=p8 lab=PHSIGB}
C {devices/ipin.sym} -860 620 0 0 {name=p9 lab=STROBE}
C {devices/opin.sym} 3900 -130 0 0 {name=p10 lab=OUT}
C {devices/ipin.sym} 1420 10 0 0 {name=p11 lab=VB}
C {devices/iopin.sym} -860 650 0 1 {name=p12 lab=VDD}
C {devices/iopin.sym} -860 680 0 1 {name=p13 lab=VSS}
