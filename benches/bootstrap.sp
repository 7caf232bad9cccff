bootstrap switch stress, on-resistance and bus time constant
.include "../build/xschem/bootstrap.spice"
.include "../build/xschem/subtractor.spice"

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vsourcep sourcep 0 {vcm+0.3}
vsourcen sourcen 0 {vcm-0.3}
rsourcep sourcep vinp 100
rsourcen sourcen vinn 100

* PHASES
* TRACK from 0.2 to 25.5 ns, PH1E falls 0.5 ns before PH1, bus short from 37.5 ns to the end of the period
vph1e ph1edrive 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 24.6n 100n)
vph1eb ph1ebdrive 0 pulse({vdd} 0 0.2n 0.2n 0.2n 24.6n 100n)
rph1e ph1edrive ph1e 200
rph1eb ph1ebdrive ph1eb 200
cph1e ph1e 0 50f
cph1eb ph1eb 0 50f
vph1 ph1drive 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 25.1n 100n)
vph1b ph1bdrive 0 pulse({vdd} 0 0.2n 0.2n 0.2n 25.1n 100n)
vamp ampdrive 0 pulse(0 {vdd} 37.5n 0.2n 0.2n 62.1n 100n)
vampb ampbdrive 0 pulse({vdd} 0 37.5n 0.2n 0.2n 62.1n 100n)
rph1 ph1drive ph1 200
rph1b ph1bdrive ph1b 200
ramp ampdrive amp 200
rampb ampbdrive ampb 200
cph1 ph1 0 20f
cph1b ph1b 0 20f
camp amp 0 20f
campb ampb 0 20f

* SWITCHES AND SAMPLING BUS
xp vinp busp ph1 ph1b vdd 0 bootstrap
xn vinn busn ph1 ph1b vdd 0 bootstrap
* low-Vt short, because a standard-Vt gate at 0.9 V leaves 80 mV between the halves at ss_cold
xshortn busp amp busn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xshortp busp ampb busn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1 m=1
xsub0 busp busn tap2 tap30 vcmi vcmi vcmi ph1e ph1eb ph1 ph1b amp ampb 0 vdd vdd 0 subtractor
xsub1 busp busn tap6 tap26 vcmi vcmi vcmi ph1e ph1eb ph1 ph1b amp ampb 0 vdd vdd 0 subtractor
xsub2 busp busn tap10 tap22 vcmi vcmi vcmi ph1e ph1eb ph1 ph1b amp ampb 0 vdd vdd 0 subtractor
xsub3 busp busn tap14 tap18 vcmi vcmi vcmi ph1e ph1eb ph1 ph1b amp ampb 0 vdd vdd 0 subtractor
xsub4 busp busn tap18 tap14 vcmi vcmi vcmi ph1e ph1eb ph1 ph1b amp ampb 0 vdd vdd 0 subtractor
xsub5 busp busn tap22 tap10 vcmi vcmi vcmi ph1e ph1eb ph1 ph1b amp ampb 0 vdd vdd 0 subtractor
xsub6 busp busn tap26 tap6 vcmi vcmi vcmi ph1e ph1eb ph1 ph1b amp ampb 0 vdd vdd 0 subtractor
xsub7 busp busn tap30 tap2 vcmi vcmi vcmi ph1e ph1eb ph1 ph1b amp ampb 0 vdd vdd 0 subtractor
cwirep busp 0 20f
cwiren busn 0 20f

* LADDER AND SUMMING-NODE BIAS
* every subtractor stays deselected, so its inner nodes only see VCMI
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
vcmi vcmi 0 0.55
rrefp refp tap32 20
rrefn refn tap0 20
rladder0 tap1 tap0 800
rladder1 tap2 tap1 800
rladder2 tap3 tap2 800
rladder3 tap4 tap3 800
rladder4 tap5 tap4 800
rladder5 tap6 tap5 800
rladder6 tap7 tap6 800
rladder7 tap8 tap7 800
rladder8 tap9 tap8 800
rladder9 tap10 tap9 800
rladder10 tap11 tap10 800
rladder11 tap12 tap11 800
rladder12 tap13 tap12 800
rladder13 tap14 tap13 800
rladder14 tap15 tap14 800
rladder15 tap16 tap15 800
rladder16 tap17 tap16 800
rladder17 tap18 tap17 800
rladder18 tap19 tap18 800
rladder19 tap20 tap19 800
rladder20 tap21 tap20 800
rladder21 tap22 tap21 800
rladder22 tap23 tap22 800
rladder23 tap24 tap23 800
rladder24 tap25 tap24 800
rladder25 tap26 tap25 800
rladder26 tap27 tap26 800
rladder27 tap28 tap27 800
rladder28 tap29 tap28 800
rladder29 tap30 tap29 800
rladder30 tap31 tap30 800
rladder31 tap32 tap31 800

* ON-RESISTANCE PROBES
* 100 uA is drawn through each switch late in TRACK
vlow sourcelow 0 0.6
vmid sourcemid 0 0.9
vhigh sourcehigh 0 1.2
rlow sourcelow inlow 100
rmid sourcemid inmid 100
rhigh sourcehigh inhigh 100
xlow inlow outlow ph1 ph1b vdd 0 bootstrap
xmid inmid outmid ph1 ph1b vdd 0 bootstrap
xhigh inhigh outhigh ph1 ph1b vdd 0 bootstrap
ilow outlow 0 pulse(0 100u 10n 0.2n 0.2n 14n 100n)
imid outmid 0 pulse(0 100u 10n 0.2n 0.2n 14n 100n)
ihigh outhigh 0 pulse(0 100u 10n 0.2n 0.2n 14n 100n)
cprobelow outlow 0 20f
cprobemid outmid 0 20f
cprobehigh outhigh 0 20f

* TIME CONSTANT PROBES
* a 10 mV step at 212 ns while tracking, into the full bus load
vsteplow steplow 0 pwl(0 0.6 212n 0.6 212.01n 0.61)
vstepmid stepmid 0 pwl(0 0.9 212n 0.9 212.01n 0.91)
vstephigh stephigh 0 pwl(0 1.2 212n 1.2 212.01n 1.21)
rsteplow steplow taulow 100
rstepmid stepmid taumid 100
rstephigh stephigh tauhigh 100
xtaulow taulow buslow ph1 ph1b vdd 0 bootstrap
xtaumid taumid busmid ph1 ph1b vdd 0 bootstrap
xtauhigh tauhigh bushigh ph1 ph1b vdd 0 bootstrap
xloadlow buslow 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=32 m=32
xloadmid busmid 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=32 m=32
xloadhigh bushigh 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=32 m=32
cwirelow buslow 0 20f
cwiremid busmid 0 20f
cwirehigh bushigh 0 20f

.csparam supply_level={vdd}

.control
set num_threads=1
save v(vinp) v(vinn) v(busp) v(busn) v(xp.gate) v(xn.gate) v(inlow) v(inmid) v(inhigh) v(outlow) v(outmid) v(outhigh) v(buslow) v(busmid) v(bushigh)
tran 20p 400n

* OXIDE STRESS OF THE MAIN SWITCHES
* the first period is warm-up
let gsp = v(xp.gate)-v(busp)
let gdp = v(xp.gate)-v(vinp)
let gsn = v(xn.gate)-v(busn)
let gdn = v(xn.gate)-v(vinn)
meas tran vgs_p max gsp from=100n to=400n
meas tran vgd_p max gdp from=100n to=400n
meas tran vgs_n max gsn from=100n to=400n
meas tran vgd_n max gdn from=100n to=400n
let max_vgs_v = (vgs_p gt vgs_n)*vgs_p + (vgs_p le vgs_n)*vgs_n
let max_vgd_v = (vgd_p gt vgd_n)*vgd_p + (vgd_p le vgd_n)*vgd_n
echo "supply_v = $&supply_level"
echo "max_vgs_v = $&max_vgs_v"
echo "max_vgd_v = $&max_vgd_v"

* ON-RESISTANCE
let droplow = v(inlow)-v(outlow)
let dropmid = v(inmid)-v(outmid)
let drophigh = v(inhigh)-v(outhigh)
meas tran drop_low find droplow at=322n
meas tran drop_mid find dropmid at=322n
meas tran drop_high find drophigh at=322n
let ron_low_ohm = drop_low/100u
let ron_mid_ohm = drop_mid/100u
let ron_high_ohm = drop_high/100u
let ron_ohm = (ron_low_ohm gt ron_high_ohm)*ron_low_ohm + (ron_low_ohm le ron_high_ohm)*ron_high_ohm
let ron_ohm = (ron_ohm gt ron_mid_ohm)*ron_ohm + (ron_ohm le ron_mid_ohm)*ron_mid_ohm
echo "ron_low_ohm = $&ron_low_ohm"
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "ron_high_ohm = $&ron_high_ohm"
echo "ron_ohm = $&ron_ohm"

* BUS TIME CONSTANT
meas tran settle_low when v(buslow)=0.606321 rise=1 from=212n
meas tran settle_mid when v(busmid)=0.906321 rise=1 from=212n
meas tran settle_high when v(bushigh)=1.206321 rise=1 from=212n
let settle = (settle_low gt settle_high)*settle_low + (settle_low le settle_high)*settle_high
let settle = (settle gt settle_mid)*settle + (settle le settle_mid)*settle_mid
let bus_tau_ns = (settle - 212n)*1e9
echo "bus_tau_ns = $&bus_tau_ns"
.endc
.end
