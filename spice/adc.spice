.subckt adc VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST_N D6 D5 D4 D3 D2 D1 D0 DVALID

* REFERENCES AND BIAS
xladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS ladder
xbias IBIAS VBN VCMI VDD VSS VBP VCP VCN VBN_OTA VBCM bias

* CLOCK AND PHASES
xclock CLK CLKI VDD VSS clock_buffer
xphase TRACK STRC AMP STRF PH1 PH1B PH1E PH1EB AMPR AMPRB AMPS AMPSB PA PAB PT PTB STRCO STRFO VDD VSS phase_driver

* SAMPLER
xbootp VINP BUSP PH1 PH1B VDD VSS bootstrap
xbootn VINN BUSN PH1 PH1B VDD VSS bootstrap

* RESIDUE PATH
xresidue BUSP BUSN T2 T6 T10 T14 T18 T22 T26 T30 VCMI VCM PH1E PH1EB PH1 PH1B AMPR AMPRB AMPS AMPSB
+ SELIN0 SELIN1 SELIN2 SELIN3 SELIN4 SELIN5 SELIN6 SELIN7 RESP RESN VBP VCP VCN VBN_OTA VBCM VDD VSS residue_path

* COARSE FLASH
* Coarse comparator i sits on tap pair 4i and sees the live input: taps in AMP, input from TRACK on.
xcoarse1 VINP VINN T4 T28 PA PAB PT PTB STRCO THC0 VBN VDD VSS comparator
xcoarse2 VINP VINN T8 T24 PA PAB PT PTB STRCO THC1 VBN VDD VSS comparator
xcoarse3 VINP VINN T12 T20 PA PAB PT PTB STRCO THC2 VBN VDD VSS comparator
xcoarse4 VINP VINN T16 T16 PA PAB PT PTB STRCO THC3 VBN VDD VSS comparator
xcoarse5 VINP VINN T20 T12 PA PAB PT PTB STRCO THC4 VBN VDD VSS comparator
xcoarse6 VINP VINN T24 T8 PA PAB PT PTB STRCO THC5 VBN VDD VSS comparator
xcoarse7 VINP VINN T28 T4 PA PAB PT PTB STRCO THC6 VBN VDD VSS comparator

* FINE FLASH
* Fine comparator k sits on tap pair k: taps until AMP, the residue during AMP.
xfine1 RESP RESN T1 T31 PT PTB PA PAB STRFO THF0 VBN VDD VSS comparator
xfine2 RESP RESN T2 T30 PT PTB PA PAB STRFO THF1 VBN VDD VSS comparator
xfine3 RESP RESN T3 T29 PT PTB PA PAB STRFO THF2 VBN VDD VSS comparator
xfine4 RESP RESN T4 T28 PT PTB PA PAB STRFO THF3 VBN VDD VSS comparator
xfine5 RESP RESN T5 T27 PT PTB PA PAB STRFO THF4 VBN VDD VSS comparator
xfine6 RESP RESN T6 T26 PT PTB PA PAB STRFO THF5 VBN VDD VSS comparator
xfine7 RESP RESN T7 T25 PT PTB PA PAB STRFO THF6 VBN VDD VSS comparator
xfine8 RESP RESN T8 T24 PT PTB PA PAB STRFO THF7 VBN VDD VSS comparator
xfine9 RESP RESN T9 T23 PT PTB PA PAB STRFO THF8 VBN VDD VSS comparator
xfine10 RESP RESN T10 T22 PT PTB PA PAB STRFO THF9 VBN VDD VSS comparator
xfine11 RESP RESN T11 T21 PT PTB PA PAB STRFO THF10 VBN VDD VSS comparator
xfine12 RESP RESN T12 T20 PT PTB PA PAB STRFO THF11 VBN VDD VSS comparator
xfine13 RESP RESN T13 T19 PT PTB PA PAB STRFO THF12 VBN VDD VSS comparator
xfine14 RESP RESN T14 T18 PT PTB PA PAB STRFO THF13 VBN VDD VSS comparator
xfine15 RESP RESN T15 T17 PT PTB PA PAB STRFO THF14 VBN VDD VSS comparator
xfine16 RESP RESN T16 T16 PT PTB PA PAB STRFO THF15 VBN VDD VSS comparator
xfine17 RESP RESN T17 T15 PT PTB PA PAB STRFO THF16 VBN VDD VSS comparator
xfine18 RESP RESN T18 T14 PT PTB PA PAB STRFO THF17 VBN VDD VSS comparator
xfine19 RESP RESN T19 T13 PT PTB PA PAB STRFO THF18 VBN VDD VSS comparator
xfine20 RESP RESN T20 T12 PT PTB PA PAB STRFO THF19 VBN VDD VSS comparator
xfine21 RESP RESN T21 T11 PT PTB PA PAB STRFO THF20 VBN VDD VSS comparator
xfine22 RESP RESN T22 T10 PT PTB PA PAB STRFO THF21 VBN VDD VSS comparator
xfine23 RESP RESN T23 T9 PT PTB PA PAB STRFO THF22 VBN VDD VSS comparator
xfine24 RESP RESN T24 T8 PT PTB PA PAB STRFO THF23 VBN VDD VSS comparator
xfine25 RESP RESN T25 T7 PT PTB PA PAB STRFO THF24 VBN VDD VSS comparator
xfine26 RESP RESN T26 T6 PT PTB PA PAB STRFO THF25 VBN VDD VSS comparator
xfine27 RESP RESN T27 T5 PT PTB PA PAB STRFO THF26 VBN VDD VSS comparator
xfine28 RESP RESN T28 T4 PT PTB PA PAB STRFO THF27 VBN VDD VSS comparator
xfine29 RESP RESN T29 T3 PT PTB PA PAB STRFO THF28 VBN VDD VSS comparator
xfine30 RESP RESN T30 T2 PT PTB PA PAB STRFO THF29 VBN VDD VSS comparator
xfine31 RESP RESN T31 T1 PT PTB PA PAB STRFO THF30 VBN VDD VSS comparator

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
cwt2 T2 VSS 20f
cwt3 T3 VSS 20f
cwt4 T4 VSS 20f
cwt5 T5 VSS 20f
cwt6 T6 VSS 20f
cwt7 T7 VSS 20f
cwt8 T8 VSS 20f
cwt9 T9 VSS 20f
cwt10 T10 VSS 20f
cwt11 T11 VSS 20f
cwt12 T12 VSS 20f
cwt13 T13 VSS 20f
cwt14 T14 VSS 20f
cwt15 T15 VSS 20f
cwt16 T16 VSS 20f
cwt17 T17 VSS 20f
cwt18 T18 VSS 20f
cwt19 T19 VSS 20f
cwt20 T20 VSS 20f
cwt21 T21 VSS 20f
cwt22 T22 VSS 20f
cwt23 T23 VSS 20f
cwt24 T24 VSS 20f
cwt25 T25 VSS 20f
cwt26 T26 VSS 20f
cwt27 T27 VSS 20f
cwt28 T28 VSS 20f
cwt29 T29 VSS 20f
cwt30 T30 VSS 20f
cwt31 T31 VSS 20f
cwpa PA VSS 50f
cwpab PAB VSS 50f
cwpt PT VSS 50f
cwptb PTB VSS 50f
cwstrco STRCO VSS 50f
cwstrfo STRFO VSS 50f
cwph1 PH1 VSS 20f
cwph1b PH1B VSS 20f
cwph1e PH1E VSS 20f
cwph1eb PH1EB VSS 20f
.ends
