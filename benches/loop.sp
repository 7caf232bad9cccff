RA loop gain, differential and common mode

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
vcmsrc vcm_s 0 {vcm}
rrefp vrefp_src vrefp 20
rrefn vrefn_src vrefn 20
rcm vcm_s vcm 20
iib 0 ibias 20u
rib ibias 0 1meg
cib ibias 0 0.2p
xbias ibias vbn vcmi vdd 0 vbp vcp vcn vbno vbcm bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 ladder
xflash_ladder vrefp vrefn ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 ft31 0 flash_ladder

* INPUT IN THE MIDDLE OF RANGE 3
* -75 mV differential leaves no residue, so the outputs idle near VCM. Range 1 follows
* at -375 mV, the middle of its own range.
vinp vinp_s 0 {vcm - 37.5m}
vinn vinn_s 0 {vcm + 37.5m}
rinp vinp_s vinp 100
rinn vinn_s vinn 100

* LOOP COPY, AMP HIGH, SUBTRACTOR 3 SELECTED, THEN SUBTRACTOR 1
* The loops are broken at the OTA gates and at its CMC input. Each break is a
* 1 kH inductor that closes the loop at DC and a 1 nF capacitor that injects the
* test signal. Larger values spoil the conditioning of the .ac matrix above 1 MHz.
xota gp gn outp outn cmco vdd 0 vbp vcp vcn vbno vbcm auxp auxn ota
xcmfb outp outn vcm cmc vdd 0 vdd 0 vbcm cmfb
xfb sump sumn outp outn vcmi vcm vdd 0 vdd 0 vdd 0 feedback
xstore outp outn auxp auxn 0 vdd vdd vdd 0 offset_store
lbrkp sumn gp 1k
lbrkn sump gn 1k
cinjp gp injp 1n
cinjn gn injn 1n
vinjp injp 0 dc 0 ac 0.5 180
vinjn injn 0 dc 0 ac 0.5
lbrkc cmc cmco 1k
cinjc cmco injc 1n
vinjc injc 0 dc 0 ac 0

* subtractor bank, select drivers and samplers as in the residue path
xsub0 busp busn t2 t30 vcmi sump sumn 0 0 vdd vdd 0 sel0 vdd 0 subtractor
xsub1 busp busn t6 t26 vcmi sump sumn 0 0 vdd vdd 0 sel1 vdd 0 subtractor
xsub2 busp busn t10 t22 vcmi sump sumn 0 0 vdd vdd 0 sel2 vdd 0 subtractor
xsub3 busp busn t14 t18 vcmi sump sumn 0 0 vdd vdd 0 sel3 vdd 0 subtractor
xsub4 busp busn t18 t14 vcmi sump sumn 0 0 vdd vdd 0 sel4 vdd 0 subtractor
xsub5 busp busn t22 t10 vcmi sump sumn 0 0 vdd vdd 0 sel5 vdd 0 subtractor
xsub6 busp busn t26 t6 vcmi sump sumn 0 0 vdd vdd 0 sel6 vdd 0 subtractor
xsub7 busp busn t30 t2 vcmi sump sumn 0 0 vdd vdd 0 sel7 vdd 0 subtractor
vselin1 selin1 0 0
vselin3 selin3 0 {vdd}
xselect 0 selin1 0 selin3 0 0 0 0 vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 vdd 0 select
xbootp vinp busp 0 vdd vdd 0 bootstrap
xbootn vinn busn 0 vdd vdd 0 bootstrap

* fine flash, every comparator on the RA output as in AMP (PHSIG high, strobe low)
xf1 outp outn ft1 ft31 0 vdd vdd vdd 0 0 f1 vbn vdd 0 comparator
xf2 outp outn ft2 ft30 0 vdd vdd vdd 0 0 f2 vbn vdd 0 comparator
xf3 outp outn ft3 ft29 0 vdd vdd vdd 0 0 f3 vbn vdd 0 comparator
xf4 outp outn ft4 ft28 0 vdd vdd vdd 0 0 f4 vbn vdd 0 comparator
xf5 outp outn ft5 ft27 0 vdd vdd vdd 0 0 f5 vbn vdd 0 comparator
xf6 outp outn ft6 ft26 0 vdd vdd vdd 0 0 f6 vbn vdd 0 comparator
xf7 outp outn ft7 ft25 0 vdd vdd vdd 0 0 f7 vbn vdd 0 comparator
xf8 outp outn ft8 ft24 0 vdd vdd vdd 0 0 f8 vbn vdd 0 comparator
xf9 outp outn ft9 ft23 0 vdd vdd vdd 0 0 f9 vbn vdd 0 comparator
xf10 outp outn ft10 ft22 0 vdd vdd vdd 0 0 f10 vbn vdd 0 comparator
xf11 outp outn ft11 ft21 0 vdd vdd vdd 0 0 f11 vbn vdd 0 comparator
xf12 outp outn ft12 ft20 0 vdd vdd vdd 0 0 f12 vbn vdd 0 comparator
xf13 outp outn ft13 ft19 0 vdd vdd vdd 0 0 f13 vbn vdd 0 comparator
xf14 outp outn ft14 ft18 0 vdd vdd vdd 0 0 f14 vbn vdd 0 comparator
xf15 outp outn ft15 ft17 0 vdd vdd vdd 0 0 f15 vbn vdd 0 comparator
xf16 outp outn ft16 ft16 0 vdd vdd vdd 0 0 f16 vbn vdd 0 comparator
xf17 outp outn ft17 ft15 0 vdd vdd vdd 0 0 f17 vbn vdd 0 comparator
xf18 outp outn ft18 ft14 0 vdd vdd vdd 0 0 f18 vbn vdd 0 comparator
xf19 outp outn ft19 ft13 0 vdd vdd vdd 0 0 f19 vbn vdd 0 comparator
xf20 outp outn ft20 ft12 0 vdd vdd vdd 0 0 f20 vbn vdd 0 comparator
xf21 outp outn ft21 ft11 0 vdd vdd vdd 0 0 f21 vbn vdd 0 comparator
xf22 outp outn ft22 ft10 0 vdd vdd vdd 0 0 f22 vbn vdd 0 comparator
xf23 outp outn ft23 ft9 0 vdd vdd vdd 0 0 f23 vbn vdd 0 comparator
xf24 outp outn ft24 ft8 0 vdd vdd vdd 0 0 f24 vbn vdd 0 comparator
xf25 outp outn ft25 ft7 0 vdd vdd vdd 0 0 f25 vbn vdd 0 comparator
xf26 outp outn ft26 ft6 0 vdd vdd vdd 0 0 f26 vbn vdd 0 comparator
xf27 outp outn ft27 ft5 0 vdd vdd vdd 0 0 f27 vbn vdd 0 comparator
xf28 outp outn ft28 ft4 0 vdd vdd vdd 0 0 f28 vbn vdd 0 comparator
xf29 outp outn ft29 ft3 0 vdd vdd vdd 0 0 f29 vbn vdd 0 comparator
xf30 outp outn ft30 ft2 0 vdd vdd vdd 0 0 f30 vbn vdd 0 comparator
xf31 outp outn ft31 ft1 0 vdd vdd vdd 0 0 f31 vbn vdd 0 comparator

* DC paths that vanish at the loop frequencies
rsump sump vcmi 1g
rsumn sumn vcmi 1g
efp fp 0 vol='v(outp)-v(vcm)+v(vcmi)'
efn fn 0 vol='v(outn)-v(vcm)+v(vcmi)'
rfp fp sump 1g
rfn fn sumn 1g
rbusp busp vcm 1g
rbusn busn vcm 1g
* The held auxiliary gates of the offset store sit at the output common mode.
rauxp auxp vcm 1g
rauxn auxn vcm 1g
* The comparator's preamplifier gates float in AMP. Each is returned to the drain that
* resets it, through the comparator's own net names.
rgp1 xf1.gp xf1.dn 1g
rgn1 xf1.gn xf1.dp 1g
rgp2 xf2.gp xf2.dn 1g
rgn2 xf2.gn xf2.dp 1g
rgp3 xf3.gp xf3.dn 1g
rgn3 xf3.gn xf3.dp 1g
rgp4 xf4.gp xf4.dn 1g
rgn4 xf4.gn xf4.dp 1g
rgp5 xf5.gp xf5.dn 1g
rgn5 xf5.gn xf5.dp 1g
rgp6 xf6.gp xf6.dn 1g
rgn6 xf6.gn xf6.dp 1g
rgp7 xf7.gp xf7.dn 1g
rgn7 xf7.gn xf7.dp 1g
rgp8 xf8.gp xf8.dn 1g
rgn8 xf8.gn xf8.dp 1g
rgp9 xf9.gp xf9.dn 1g
rgn9 xf9.gn xf9.dp 1g
rgp10 xf10.gp xf10.dn 1g
rgn10 xf10.gn xf10.dp 1g
rgp11 xf11.gp xf11.dn 1g
rgn11 xf11.gn xf11.dp 1g
rgp12 xf12.gp xf12.dn 1g
rgn12 xf12.gn xf12.dp 1g
rgp13 xf13.gp xf13.dn 1g
rgn13 xf13.gn xf13.dp 1g
rgp14 xf14.gp xf14.dn 1g
rgn14 xf14.gn xf14.dp 1g
rgp15 xf15.gp xf15.dn 1g
rgn15 xf15.gn xf15.dp 1g
rgp16 xf16.gp xf16.dn 1g
rgn16 xf16.gn xf16.dp 1g
rgp17 xf17.gp xf17.dn 1g
rgn17 xf17.gn xf17.dp 1g
rgp18 xf18.gp xf18.dn 1g
rgn18 xf18.gn xf18.dp 1g
rgp19 xf19.gp xf19.dn 1g
rgn19 xf19.gn xf19.dp 1g
rgp20 xf20.gp xf20.dn 1g
rgn20 xf20.gn xf20.dp 1g
rgp21 xf21.gp xf21.dn 1g
rgn21 xf21.gn xf21.dp 1g
rgp22 xf22.gp xf22.dn 1g
rgn22 xf22.gn xf22.dp 1g
rgp23 xf23.gp xf23.dn 1g
rgn23 xf23.gn xf23.dp 1g
rgp24 xf24.gp xf24.dn 1g
rgn24 xf24.gn xf24.dp 1g
rgp25 xf25.gp xf25.dn 1g
rgn25 xf25.gn xf25.dp 1g
rgp26 xf26.gp xf26.dn 1g
rgn26 xf26.gn xf26.dp 1g
rgp27 xf27.gp xf27.dn 1g
rgn27 xf27.gn xf27.dp 1g
rgp28 xf28.gp xf28.dn 1g
rgn28 xf28.gn xf28.dp 1g
rgp29 xf29.gp xf29.dn 1g
rgn29 xf29.gn xf29.dp 1g
rgp30 xf30.gp xf30.dn 1g
rgn30 xf30.gn xf30.dp 1g
rgp31 xf31.gp xf31.dn 1g
rgn31 xf31.gn xf31.dp 1g
* The servo holds the charge state that the refresh capacitors converge to.
bsrv srv 0 v=v(vbcm)+(v(outp)+v(outn))/2-v(vcm)
lsrv srv cmc 1k

.csparam vdd_value={vdd}
.csparam vinp_r1={vcm - 0.1875}
.csparam vinn_r1={vcm + 0.1875}

.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn) v(gp) v(gn) v(cmc) v(cmco) v(vcm) v(vcmi)
+ v(vbcm) v(vbp) v(vcp) v(vcn) v(vbno) v(vbn)
op
let out_cm = (v(outp)+v(outn))/2
echo "op_out_cm_v = $&out_cm"

ac dec 20 1 10g
let tloop = -(v(sump)-v(sumn))/(v(gn)-v(gp))
let aota = (v(outp)-v(outn))/(v(gp)-v(gn))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let adb = db(aota)
meas ac loop_fc_hz when tdb=0 fall=1 from=1e5
meas ac loop_ph find tph when tdb=0 fall=1 from=1e5
meas ac ugf_hz when adb=0 fall=1 from=1e5
meas ac dc_gain_db find adb at=10
* Phases are taken modulo 360 into (-360, 0], because the loop breaks resonate near 10 kHz and
* the unwrapped phase can carry a whole turn from there.
let phase_margin_r3 = 180 + loop_ph - 360*floor(loop_ph/360) - 360
let ugf_mhz = ugf_hz/1e6
let loop_tau_ns = 1e9/(2*pi*loop_fc_hz)
echo "phase_margin_r3_deg = $&phase_margin_r3"
set margin_r3 = "$&phase_margin_r3"
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_tau_ns = $&loop_tau_ns"
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat tdb tph

alter vinjp acmag=0
alter vinjn acmag=0
alter vinjc acmag=1
ac dec 20 1 10g
let tcm = -v(cmc)/v(cmco)
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac cm_fc_hz when tcmdb=0 fall=1 from=1e5
meas ac cm_ph find tcmph when tcmdb=0 fall=1 from=1e5
let cm_phase_margin = 180 + cm_ph - 360*floor(cm_ph/360) - 360
echo "cm_phase_margin_deg = $&cm_phase_margin"

* RANGE 1
* Its tap pair (6, 26) puts the most ladder resistance in series with Cs.
alter vinjc acmag=0
alter vinjp acmag=0.5
alter vinjn acmag=0.5
alter vselin1 dc=$&vdd_value
alter vselin3 dc=0
alter vinp dc=$&vinp_r1
alter vinn dc=$&vinn_r1
op
let out_cm_r1 = (v(outp)+v(outn))/2
echo "op_out_cm_r1_v = $&out_cm_r1"
ac dec 20 1 10g
let tloop1 = -(v(sump)-v(sumn))/(v(gn)-v(gp))
let tdb1 = db(tloop1)
let tph1 = 180/pi*cph(tloop1)
meas ac loop_fc_r1_hz when tdb1=0 fall=1 from=1e5
meas ac loop_ph_r1 find tph1 when tdb1=0 fall=1 from=1e5
let phase_margin_r1 = 180 + loop_ph_r1 - 360*floor(loop_ph_r1/360) - 360
echo "phase_margin_r1_deg = $&phase_margin_r1"
let phase_margin = phase_margin_r1
if $margin_r3 < phase_margin_r1
  let phase_margin = $margin_r3
end
echo "phase_margin_deg = $&phase_margin"

.endc
.end
