RA loop gain, differential and common mode, with a settled switched transient
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../build/xschem/bias.spice"
.include "../build/xschem/ota.spice"
.include "../build/xschem/cmfb.spice"
.include "../build/xschem/feedback.spice"

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcm_s 0 {vcm}
rcm vcm_s vcm 20
vota vdd vdd_ra 0
iib 0 ibias 20u
rib ibias 0 1meg
cib ibias 0 0.2p
xbias ibias vbn vcmi vdd 0 vbp vcp vcn vbno vbcm bias

* LOOP CONFIGURATION, AMP HIGH
* The loops are broken at the OTA gates and at its CMC input. Each break is a
* 1 kH inductor that closes the loop at DC and a 1 nF capacitor that injects the
* test signal. Larger values spoil the conditioning of the .ac matrix above 1 MHz.
xota gp gn outp outn cmco vdd 0 vbp vcp vcn vbno vbcm ota
xcmfb outp outn vcm cmc vdd 0 vdd 0 vbcm cmfb
xfb sump sumn outp outn vcmi vcm vdd 0 vdd 0 feedback
lbrkp sumn gp 1k
lbrkn sump gn 1k
cinjp gp injp 1n
cinjn gn injn 1n
vinjp injp 0 dc 0 ac 0.5 180
vinjn injn 0 dc 0 ac 0.5
lbrkc cmc cmco 1k
cinjc cmco injc 1n
vinjc injc 0 dc 0 ac 0

* selected subtractor, Cs + Cr on each summing node
xcsp subp outer sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=8 m=8
xcsn subn outer sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=8 m=8
xselp sump vdd subp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xseln sumn vdd subn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xoffp sump 0 vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
xoffn sumn 0 vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
cwsp sump 0 2f
cwsn sumn 0 2f
router outer vcm 1g

* fine flash and wire on each output
xcfp outp vcm sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
xcfn outn vcm sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
cwop outp 0 20f
cwon outn 0 20f

* DC paths that vanish at the loop frequencies
rsump sump vcmi 1g
rsumn sumn vcmi 1g
efp fp 0 vol='v(outp)-v(vcm)+v(vcmi)'
efn fn 0 vol='v(outn)-v(vcm)+v(vcmi)'
rfp fp sump 1g
rfn fn sumn 1g
* The servo holds the charge state that the refresh capacitors converge to.
bsrv srv 0 v=v(vbcm)+(v(outp)+v(outn))/2-v(vcm)
lsrv srv cmc 1k

* SWITCHED RA, REAL PHASES
vampsrc amp_s 0 pulse(0 {vdd} 37.5n 0.2n 0.2n 62.3n 100n)
vampbsrc ampb_s 0 pulse({vdd} 0 37.5n 0.2n 0.2n 62.3n 100n)
vselsrc sel_s 0 pulse(0 {vdd} 38n 0.2n 0.2n 61.8n 100n)
vtrksrc trk_s 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 24.3n 100n)
ramp amp_s amp 200
rampb ampb_s ampb 200
rsel sel_s sel 200
rtrk trk_s trk 200
xota2 tsumn tsump toutp toutn tcmc vdd_ra 0 vbp vcp vcn vbno vbcm ota
xcmfb2 toutp toutn vcm tcmc amp ampb vdd_ra 0 vbcm cmfb
xfb2 tsump tsumn toutp toutn vcmi vcm amp ampb vdd_ra 0 feedback
xtcsp tinp touter sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=8 m=8
xtcsn tinn touter sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=8 m=8
xtselp tsump sel tinp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xtseln tsumn sel tinn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xtoffp tsump 0 tdummy 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
xtoffn tsumn 0 tdummy 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
xtrstp tinp trk vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xtrstn tinn trk vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
rtdummy tdummy vcmi 1k
rtouter touter vcm 200
ctsp tsump 0 2f
ctsn tsumn 0 2f
xtcfp toutp vcm sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
xtcfn toutn vcm sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
ctwop toutp 0 20f
ctwon toutn 0 20f

.csparam supply_level={vdd}
.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn) v(gp) v(gn) v(cmc) v(cmco) v(toutp) v(toutn) v(vcm) v(vcmi) i(vota)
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
let phase_margin = 180+loop_ph
let ugf_mhz = ugf_hz/1e6
let loop_tau_ns = 1e9/(2*pi*loop_fc_hz)
echo "phase_margin_deg = $&phase_margin"
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_tau_ns = $&loop_tau_ns"

alter vinjp acmag=0
alter vinjn acmag=0
alter vinjc acmag=1
ac dec 20 1 10g
let tcm = -v(cmc)/v(cmco)
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac cm_fc_hz when tcmdb=0 fall=1 from=1e5
meas ac cm_ph find tcmph when tcmdb=0 fall=1 from=1e5
let cm_phase_margin = 180+cm_ph
echo "cm_phase_margin_deg = $&cm_phase_margin"

* Short the loop breaks so that the loop copy idles quietly through the transient.
alter lbrkp = 1e-9
alter lbrkn = 1e-9
alter lbrkc = 1e-9
alter lsrv = 1e-9
alter cinjp = 1e-15
alter cinjn = 1e-15
alter cinjc = 1e-15
tran 0.1n 1u
let tran_cm = (v(toutp)+v(toutn))/2
meas tran tran_cm_avg avg tran_cm from=995n to=999n
echo "tran_out_cm_v = $&tran_cm_avg"
meas tran ra_supply_a avg i(vota) from=900n to=1000n
let ra_power_mw = ra_supply_a*supply_level*1e3
echo "ra_power_mw = $&ra_power_mw"
.endc
.end
