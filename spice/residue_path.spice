.subckt residue_path BUSP BUSN T2 T6 T10 T14 T18 T22 T26 T30 VCMI VCM PH1E PH1EB PH1 PH1B PH2 PH2B AMPR AMPRB AMPS AMPSB
+ SELIN0 SELIN1 SELIN2 SELIN3 SELIN4 SELIN5 SELIN6 SELIN7 RESP RESN VBP VCP VCN VBN_OTA VBCM VDD VSS

* SUBTRACTORS
* Subtractor j holds Cs (VCMI - Vin) from the sampling instant, and its residue
* 4 x (Vin - tap pair 4j+2) appears once PH2 has put its outer plates on the taps.
xsub0 BUSP BUSN T2 T30 VCMI SUMP SUMN PH1E PH1 PH1B PH2 PH2B SEL0 VDD VSS subtractor
xsub1 BUSP BUSN T6 T26 VCMI SUMP SUMN PH1E PH1 PH1B PH2 PH2B SEL1 VDD VSS subtractor
xsub2 BUSP BUSN T10 T22 VCMI SUMP SUMN PH1E PH1 PH1B PH2 PH2B SEL2 VDD VSS subtractor
xsub3 BUSP BUSN T14 T18 VCMI SUMP SUMN PH1E PH1 PH1B PH2 PH2B SEL3 VDD VSS subtractor
xsub4 BUSP BUSN T18 T14 VCMI SUMP SUMN PH1E PH1 PH1B PH2 PH2B SEL4 VDD VSS subtractor
xsub5 BUSP BUSN T22 T10 VCMI SUMP SUMN PH1E PH1 PH1B PH2 PH2B SEL5 VDD VSS subtractor
xsub6 BUSP BUSN T26 T6 VCMI SUMP SUMN PH1E PH1 PH1B PH2 PH2B SEL6 VDD VSS subtractor
xsub7 BUSP BUSN T30 T2 VCMI SUMP SUMN PH1E PH1 PH1B PH2 PH2B SEL7 VDD VSS subtractor

* SELECT DRIVERS
xselect SELIN0 SELIN1 SELIN2 SELIN3 SELIN4 SELIN5 SELIN6 SELIN7 AMPS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 VDD VSS select

* RESIDUE AMPLIFIER
* The OTA's offset is stored on its auxiliary input from the start of a conversion to the
* sampling instant, while the summing nodes sit on VCMI and Cf's output plates on VCM.
xota SUMN SUMP RESP RESN CMC VDD VSS VBP VCP VCN VBN_OTA VBCM AUXP AUXN ota
xcmfb RESP RESN VCM CMC AMPR AMPRB VDD VSS VBCM cmfb
xfeedback SUMP SUMN RESP RESN VCMI VCM AMPR AMPRB AMPS AMPSB VDD VSS feedback
xstore RESP RESN AUXP AUXN PH1E PH1EB AMPS VDD VSS offset_store
.ends
