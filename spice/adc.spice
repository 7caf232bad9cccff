.subckt adc VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST_N D6 D5 D4 D3 D2 D1 D0 DVALID

* REFERENCES AND BIAS
xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS ladder
* The flashes have a ladder of their own. The fine flash takes its taps at the start of TRACK, and
* on a shared ladder its kick was still 1.7 mV on tap pair 10 at the sampling instant at ss_cold.
* The flash ladder draws a quarter of the current, so the references droop less in their 20 ohm.
xflash_ladder VREFP VREFN F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 VSS flash_ladder
xbias IBIAS VBN VCMI VDD VSS VBP VCP VCN VBN_OTA VBCM bias

* CLOCK AND PHASES
xclock CLK CLKI VDD VSS clock_buffer
xphase TRACK STRC AMP STRF PH1 PH1B PH1E PH1EB PH2 PH2B AMPR AMPRB AMPS AMPSB PA PAB PT PTB PTRB PARB STRCO STRFO VDD VSS phase_driver

* SAMPLER
xbootp VINP BUSP PH1 PH1B VDD VSS bootstrap
xbootn VINN BUSN PH1 PH1B VDD VSS bootstrap

* RESIDUE PATH
xresidue BUSP BUSN T2 T6 T10 T14 T18 T22 T26 T30 VCMI VCM PH1E PH1EB PH1 PH1B PH2 PH2B AMPR AMPRB AMPS AMPSB
+ SELIN0 SELIN1 SELIN2 SELIN3 SELIN4 SELIN5 SELIN6 SELIN7 RESP RESN VBP VCP VCN VBN_OTA VBCM VDD VSS residue_path

* COARSE FLASH
* Coarse comparator i sits on tap pair 4i of the flash ladder and sees the live input: taps in AMP, input from TRACK on.
xcoarse1 VINP VINN F4 F28 PA PAB PARB PT PTB STRCO THC0 VBN VDD VSS comparator
xcoarse2 VINP VINN F8 F24 PA PAB PARB PT PTB STRCO THC1 VBN VDD VSS comparator
xcoarse3 VINP VINN F12 F20 PA PAB PARB PT PTB STRCO THC2 VBN VDD VSS comparator
xcoarse4 VINP VINN F16 F16 PA PAB PARB PT PTB STRCO THC3 VBN VDD VSS comparator
xcoarse5 VINP VINN F20 F12 PA PAB PARB PT PTB STRCO THC4 VBN VDD VSS comparator
xcoarse6 VINP VINN F24 F8 PA PAB PARB PT PTB STRCO THC5 VBN VDD VSS comparator
xcoarse7 VINP VINN F28 F4 PA PAB PARB PT PTB STRCO THC6 VBN VDD VSS comparator

* FINE FLASH
* Fine comparator k sits on tap pair k of the flash ladder: taps until AMP, the residue during AMP.
xfine1 RESP RESN F1 F31 PT PTB PTRB PA PAB STRFO THF0 VBN VDD VSS comparator
xfine2 RESP RESN F2 F30 PT PTB PTRB PA PAB STRFO THF1 VBN VDD VSS comparator
xfine3 RESP RESN F3 F29 PT PTB PTRB PA PAB STRFO THF2 VBN VDD VSS comparator
xfine4 RESP RESN F4 F28 PT PTB PTRB PA PAB STRFO THF3 VBN VDD VSS comparator
xfine5 RESP RESN F5 F27 PT PTB PTRB PA PAB STRFO THF4 VBN VDD VSS comparator
xfine6 RESP RESN F6 F26 PT PTB PTRB PA PAB STRFO THF5 VBN VDD VSS comparator
xfine7 RESP RESN F7 F25 PT PTB PTRB PA PAB STRFO THF6 VBN VDD VSS comparator
xfine8 RESP RESN F8 F24 PT PTB PTRB PA PAB STRFO THF7 VBN VDD VSS comparator
xfine9 RESP RESN F9 F23 PT PTB PTRB PA PAB STRFO THF8 VBN VDD VSS comparator
xfine10 RESP RESN F10 F22 PT PTB PTRB PA PAB STRFO THF9 VBN VDD VSS comparator
xfine11 RESP RESN F11 F21 PT PTB PTRB PA PAB STRFO THF10 VBN VDD VSS comparator
xfine12 RESP RESN F12 F20 PT PTB PTRB PA PAB STRFO THF11 VBN VDD VSS comparator
xfine13 RESP RESN F13 F19 PT PTB PTRB PA PAB STRFO THF12 VBN VDD VSS comparator
xfine14 RESP RESN F14 F18 PT PTB PTRB PA PAB STRFO THF13 VBN VDD VSS comparator
xfine15 RESP RESN F15 F17 PT PTB PTRB PA PAB STRFO THF14 VBN VDD VSS comparator
xfine16 RESP RESN F16 F16 PT PTB PTRB PA PAB STRFO THF15 VBN VDD VSS comparator
xfine17 RESP RESN F17 F15 PT PTB PTRB PA PAB STRFO THF16 VBN VDD VSS comparator
xfine18 RESP RESN F18 F14 PT PTB PTRB PA PAB STRFO THF17 VBN VDD VSS comparator
xfine19 RESP RESN F19 F13 PT PTB PTRB PA PAB STRFO THF18 VBN VDD VSS comparator
xfine20 RESP RESN F20 F12 PT PTB PTRB PA PAB STRFO THF19 VBN VDD VSS comparator
xfine21 RESP RESN F21 F11 PT PTB PTRB PA PAB STRFO THF20 VBN VDD VSS comparator
xfine22 RESP RESN F22 F10 PT PTB PTRB PA PAB STRFO THF21 VBN VDD VSS comparator
xfine23 RESP RESN F23 F9 PT PTB PTRB PA PAB STRFO THF22 VBN VDD VSS comparator
xfine24 RESP RESN F24 F8 PT PTB PTRB PA PAB STRFO THF23 VBN VDD VSS comparator
xfine25 RESP RESN F25 F7 PT PTB PTRB PA PAB STRFO THF24 VBN VDD VSS comparator
xfine26 RESP RESN F26 F6 PT PTB PTRB PA PAB STRFO THF25 VBN VDD VSS comparator
xfine27 RESP RESN F27 F5 PT PTB PTRB PA PAB STRFO THF26 VBN VDD VSS comparator
xfine28 RESP RESN F28 F4 PT PTB PTRB PA PAB STRFO THF27 VBN VDD VSS comparator
xfine29 RESP RESN F29 F3 PT PTB PTRB PA PAB STRFO THF28 VBN VDD VSS comparator
xfine30 RESP RESN F30 F2 PT PTB PTRB PA PAB STRFO THF29 VBN VDD VSS comparator
xfine31 RESP RESN F31 F1 PT PTB PTRB PA PAB STRFO THF30 VBN VDD VSS comparator

* LOGIC
* The logic runs in Icarus through d_cosim. Its ports are listed bit by bit, MSB first, in declaration order.
* Every logic output appears 300 ps after its clock edge, the clock-to-output time of the kit's
* dfxtp_1 flip-flop at tt (0.19 ns at ff, 0.66 ns at ss in its Liberty tables). A delay much shorter
* than that makes ngspice cut back steps that have passed an output, and the Icarus shim then reports
* time reversals.
ainputs [CLKI RST_N THC6 THC5 THC4 THC3 THC2 THC1 THC0 THF30 THF29 THF28 THF27 THF26 THF25 THF24 THF23 THF22 THF21 THF20 THF19 THF18 THF17 THF16 THF15 THF14 THF13 THF12 THF11 THF10 THF9 THF8 THF7 THF6 THF5 THF4 THF3 THF2 THF1 THF0]
+ [clk_d rst_d thc_d6 thc_d5 thc_d4 thc_d3 thc_d2 thc_d1 thc_d0 thf_d30 thf_d29 thf_d28 thf_d27 thf_d26 thf_d25 thf_d24 thf_d23 thf_d22 thf_d21 thf_d20 thf_d19 thf_d18 thf_d17 thf_d16 thf_d15 thf_d14 thf_d13 thf_d12 thf_d11 thf_d10 thf_d9 thf_d8 thf_d7 thf_d6 thf_d5 thf_d4 thf_d3 thf_d2 thf_d1 thf_d0] logic_in
alogic [clk_d rst_d thc_d6 thc_d5 thc_d4 thc_d3 thc_d2 thc_d1 thc_d0 thf_d30 thf_d29 thf_d28 thf_d27 thf_d26 thf_d25 thf_d24 thf_d23 thf_d22 thf_d21 thf_d20 thf_d19 thf_d18 thf_d17 thf_d16 thf_d15 thf_d14 thf_d13 thf_d12 thf_d11 thf_d10 thf_d9 thf_d8 thf_d7 thf_d6 thf_d5 thf_d4 thf_d3 thf_d2 thf_d1 thf_d0]
+ [track_d strc_d amp_d strf_d sel_d7 sel_d6 sel_d5 sel_d4 sel_d3 sel_d2 sel_d1 sel_d0 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 dvalid_d] logic_core
aoutputs [track_d strc_d amp_d strf_d sel_d7 sel_d6 sel_d5 sel_d4 sel_d3 sel_d2 sel_d1 sel_d0 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 dvalid_d]
+ [TRACK STRC AMP STRF SELIN7 SELIN6 SELIN5 SELIN4 SELIN3 SELIN2 SELIN1 SELIN0 D6 D5 D4 D3 D2 D1 D0 DVALID] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_logic.vvp"] delay=300p queue_size=256

* WIRE ESTIMATES
cwt1 T1 VSS 20f
cwf1 F1 VSS 20f
cwt2 T2 VSS 20f
cwf2 F2 VSS 20f
cwt3 T3 VSS 20f
cwf3 F3 VSS 20f
cwt4 T4 VSS 20f
cwf4 F4 VSS 20f
cwt5 T5 VSS 20f
cwf5 F5 VSS 20f
cwt6 T6 VSS 20f
cwf6 F6 VSS 20f
cwt7 T7 VSS 20f
cwf7 F7 VSS 20f
cwt8 T8 VSS 20f
cwf8 F8 VSS 20f
cwt9 T9 VSS 20f
cwf9 F9 VSS 20f
cwt10 T10 VSS 20f
cwf10 F10 VSS 20f
cwt11 T11 VSS 20f
cwf11 F11 VSS 20f
cwt12 T12 VSS 20f
cwf12 F12 VSS 20f
cwt13 T13 VSS 20f
cwf13 F13 VSS 20f
cwt14 T14 VSS 20f
cwf14 F14 VSS 20f
cwt15 T15 VSS 20f
cwf15 F15 VSS 20f
cwt16 T16 VSS 20f
cwf16 F16 VSS 20f
cwt17 T17 VSS 20f
cwf17 F17 VSS 20f
cwt18 T18 VSS 20f
cwf18 F18 VSS 20f
cwt19 T19 VSS 20f
cwf19 F19 VSS 20f
cwt20 T20 VSS 20f
cwf20 F20 VSS 20f
cwt21 T21 VSS 20f
cwf21 F21 VSS 20f
cwt22 T22 VSS 20f
cwf22 F22 VSS 20f
cwt23 T23 VSS 20f
cwf23 F23 VSS 20f
cwt24 T24 VSS 20f
cwf24 F24 VSS 20f
cwt25 T25 VSS 20f
cwf25 F25 VSS 20f
cwt26 T26 VSS 20f
cwf26 F26 VSS 20f
cwt27 T27 VSS 20f
cwf27 F27 VSS 20f
cwt28 T28 VSS 20f
cwf28 F28 VSS 20f
cwt29 T29 VSS 20f
cwf29 F29 VSS 20f
cwt30 T30 VSS 20f
cwf30 F30 VSS 20f
cwt31 T31 VSS 20f
cwf31 F31 VSS 20f
cwpa PA VSS 50f
cwpab PAB VSS 50f
cwpt PT VSS 50f
cwptb PTB VSS 50f
cwptrb PTRB VSS 50f
cwparb PARB VSS 50f
cwstrco STRCO VSS 50f
cwstrfo STRFO VSS 50f
cwph1 PH1 VSS 20f
cwph1b PH1B VSS 20f
cwph1e PH1E VSS 20f
cwph1eb PH1EB VSS 20f
cwph2 PH2 VSS 50f
cwph2b PH2B VSS 50f
.ends
