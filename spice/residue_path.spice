.subckt residue_path BUSP BUSN T2 T6 T10 T14 T18 T22 T26 T30 VCMI VCM PH1E PH1EB PH1 PH1B AMPR AMPRB AMPS AMPSB
+ SELIN0 SELIN1 SELIN2 SELIN3 SELIN4 SELIN5 SELIN6 SELIN7 RESP RESN VBP VCP VCN VBN_OTA VBCM VDD VSS

* BUS SHORT
* Equalises the two bus halves in AMP, so the residue charge moves through it. Low-Vt devices,
* because a standard gate at mid-rail leaves 80 mV between the halves at 1.62 V and -20 C.
xbusn BUSP AMPS BUSN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xbusp BUSP AMPSB BUSN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1

* SUBTRACTORS
* Subtractor j forms 4 x (Vin - tap pair 4j+2) on its inner nodes while the coarse flash decides.
xsub0 BUSP BUSN T2 T30 VCMI SUMP SUMN PH1E PH1EB PH1 PH1B AMPS AMPSB SEL0 SELB0 VDD VSS subtractor
xsub1 BUSP BUSN T6 T26 VCMI SUMP SUMN PH1E PH1EB PH1 PH1B AMPS AMPSB SEL1 SELB1 VDD VSS subtractor
xsub2 BUSP BUSN T10 T22 VCMI SUMP SUMN PH1E PH1EB PH1 PH1B AMPS AMPSB SEL2 SELB2 VDD VSS subtractor
xsub3 BUSP BUSN T14 T18 VCMI SUMP SUMN PH1E PH1EB PH1 PH1B AMPS AMPSB SEL3 SELB3 VDD VSS subtractor
xsub4 BUSP BUSN T18 T14 VCMI SUMP SUMN PH1E PH1EB PH1 PH1B AMPS AMPSB SEL4 SELB4 VDD VSS subtractor
xsub5 BUSP BUSN T22 T10 VCMI SUMP SUMN PH1E PH1EB PH1 PH1B AMPS AMPSB SEL5 SELB5 VDD VSS subtractor
xsub6 BUSP BUSN T26 T6 VCMI SUMP SUMN PH1E PH1EB PH1 PH1B AMPS AMPSB SEL6 SELB6 VDD VSS subtractor
xsub7 BUSP BUSN T30 T2 VCMI SUMP SUMN PH1E PH1EB PH1 PH1B AMPS AMPSB SEL7 SELB7 VDD VSS subtractor

* SELECT DRIVERS
xselect SELIN0 SELIN1 SELIN2 SELIN3 SELIN4 SELIN5 SELIN6 SELIN7 AMPS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 VDD VSS select

* RESIDUE AMPLIFIER
xota SUMN SUMP RESP RESN CMC VDD VSS VBP VCP VCN VBN_OTA VBCM ota
xcmfb RESP RESN VCM CMC AMPR AMPRB VDD VSS VBCM cmfb
xfeedback SUMP SUMN RESP RESN VCMI VCM AMPR AMPRB VDD VSS feedback
.ends
