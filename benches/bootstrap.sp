bootstrap switch stress, on-resistance, bus time constant and track distortion
.include "../build/xschem/bootstrap.spice"
.include "../build/xschem/subtractor.spice"

.param fin = 3meg

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vsourcep sourcep 0 {vcm+0.3}
vsourcen sourcen 0 {vcm-0.3}
rsourcep sourcep vinp 100
rsourcen sourcen vinn 100

* PHASES
* TRACK from 0.2 to 25.5 ns, PH1E falls 0.5 ns before PH1, PH2 from 0.5 ns after PH1 to the end of the period
vph1e ph1edrive 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 24.6n 100n)
rph1e ph1edrive ph1e 200
cph1e ph1e 0 50f
vph1 ph1drive 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 25.1n 100n)
vph1b ph1bdrive 0 pulse({vdd} 0 0.2n 0.2n 0.2n 25.1n 100n)
rph1 ph1drive ph1 200
rph1b ph1bdrive ph1b 200
cph1 ph1 0 20f
cph1b ph1b 0 20f
vph2 ph2drive 0 pulse(0 {vdd} 26.2n 0.2n 0.2n 73.2n 100n)
vph2b ph2bdrive 0 pulse({vdd} 0 26.2n 0.2n 0.2n 73.2n 100n)
rph2 ph2drive ph2 200
rph2b ph2bdrive ph2b 200
cph2 ph2 0 50f
cph2b ph2b 0 50f

* SWITCHES AND SAMPLING BUS
* every subtractor stays deselected, and the bus floats in AMP
xp vinp busp ph1 ph1b vdd 0 bootstrap
xn vinn busn ph1 ph1b vdd 0 bootstrap
xsub0 busp busn tap2 tap30 vcmi vcmi vcmi ph1e ph1 ph1b ph2 ph2b 0 vdd 0 subtractor
xsub1 busp busn tap6 tap26 vcmi vcmi vcmi ph1e ph1 ph1b ph2 ph2b 0 vdd 0 subtractor
xsub2 busp busn tap10 tap22 vcmi vcmi vcmi ph1e ph1 ph1b ph2 ph2b 0 vdd 0 subtractor
xsub3 busp busn tap14 tap18 vcmi vcmi vcmi ph1e ph1 ph1b ph2 ph2b 0 vdd 0 subtractor
xsub4 busp busn tap18 tap14 vcmi vcmi vcmi ph1e ph1 ph1b ph2 ph2b 0 vdd 0 subtractor
xsub5 busp busn tap22 tap10 vcmi vcmi vcmi ph1e ph1 ph1b ph2 ph2b 0 vdd 0 subtractor
xsub6 busp busn tap26 tap6 vcmi vcmi vcmi ph1e ph1 ph1b ph2 ph2b 0 vdd 0 subtractor
xsub7 busp busn tap30 tap2 vcmi vcmi vcmi ph1e ph1 ph1b ph2 ph2b 0 vdd 0 subtractor
cwirep busp 0 20f
cwiren busn 0 20f

* TIME CONSTANT BANK
* The P half sits at the top of the range and the N half at mid-scale, and a 10 mV step at 212 ns
* lands while they track. Their taps hold the inputs before the step, so TRACK starts settled. The
* inner plates are held at VCMI through the select switches rather than the inner resets (the same
* device), so that the charge on each half's Cs is the integral of its summing-node current.
vtopdc topdc 0 {vcm+0.3}
vmiddc middc 0 {vcm}
vtopstep topstep topdc pwl(0 0 212n 0 212.01n 0.01)
vmidstep midstep middc pwl(0 0 212n 0 212.01n 0.01)
rsourcetop topstep vintop 100
rsourcemid midstep vinmid 100
xswitchtop vintop bustop ph1 ph1b vdd 0 bootstrap
xswitchmid vinmid busmid ph1 ph1b vdd 0 bootstrap
xsubt0 bustop busmid topdc middc vcmi sumtop summid 0 ph1 ph1b ph2 ph2b vdd vdd 0 subtractor
xsubt1 bustop busmid topdc middc vcmi sumtop summid 0 ph1 ph1b ph2 ph2b vdd vdd 0 subtractor
xsubt2 bustop busmid topdc middc vcmi sumtop summid 0 ph1 ph1b ph2 ph2b vdd vdd 0 subtractor
xsubt3 bustop busmid topdc middc vcmi sumtop summid 0 ph1 ph1b ph2 ph2b vdd vdd 0 subtractor
xsubt4 bustop busmid topdc middc vcmi sumtop summid 0 ph1 ph1b ph2 ph2b vdd vdd 0 subtractor
xsubt5 bustop busmid topdc middc vcmi sumtop summid 0 ph1 ph1b ph2 ph2b vdd vdd 0 subtractor
xsubt6 bustop busmid topdc middc vcmi sumtop summid 0 ph1 ph1b ph2 ph2b vdd vdd 0 subtractor
xsubt7 bustop busmid topdc middc vcmi sumtop summid 0 ph1 ph1b ph2 ph2b vdd vdd 0 subtractor
cwiretop bustop 0 20f
cwiremid busmid 0 20f

* TRACKING BANK
* A full-scale 3 MHz sine through switches that stay on after a first 10 ns hold, which charges
* the boost capacitors. The window from 66.67 to 400 ns is one period of the sine.
vsinep sinep 0 sin({vcm} 0.3 {fin})
vsinen sinen 0 sin({vcm} -0.3 {fin})
rsinep sinep vinsp 100
rsinen sinen vinsn 100
vph1s ph1sdrive 0 pwl(0 0 10n 0 10.2n {vdd})
vph1bs ph1bsdrive 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rph1s ph1sdrive ph1s 200
rph1bs ph1bsdrive ph1bs 200
cph1s ph1s 0 20f
cph1bs ph1bs 0 20f
xsp vinsp bussp ph1s ph1bs vdd 0 bootstrap
xsn vinsn bussn ph1s ph1bs vdd 0 bootstrap
xsubs0 bussp bussn tap2 tap30 vcmi sumsp sumsn 0 ph1s ph1bs 0 vdd vdd vdd 0 subtractor
xsubs1 bussp bussn tap6 tap26 vcmi sumsp sumsn 0 ph1s ph1bs 0 vdd vdd vdd 0 subtractor
xsubs2 bussp bussn tap10 tap22 vcmi sumsp sumsn 0 ph1s ph1bs 0 vdd vdd vdd 0 subtractor
xsubs3 bussp bussn tap14 tap18 vcmi sumsp sumsn 0 ph1s ph1bs 0 vdd vdd vdd 0 subtractor
xsubs4 bussp bussn tap18 tap14 vcmi sumsp sumsn 0 ph1s ph1bs 0 vdd vdd vdd 0 subtractor
xsubs5 bussp bussn tap22 tap10 vcmi sumsp sumsn 0 ph1s ph1bs 0 vdd vdd vdd 0 subtractor
xsubs6 bussp bussn tap26 tap6 vcmi sumsp sumsn 0 ph1s ph1bs 0 vdd vdd vdd 0 subtractor
xsubs7 bussp bussn tap30 tap2 vcmi sumsp sumsn 0 ph1s ph1bs 0 vdd vdd vdd 0 subtractor
cwiresp bussp 0 20f
cwiresn bussn 0 20f

* PLATE CHARGE
* each summing-node current is integrated on 1 pF, so 1 V stands for 1 pC
.subckt charge_meter bias in out
vsense bias in 0
fcharge 0 out vsense 1
ccharge out 0 1p
rcharge out 0 1g
.ends
xqtop vcmi sumtop qtop charge_meter
xqmid vcmi summid qmid charge_meter
xqsp vcmi sumsp qsp charge_meter
xqsn vcmi sumsn qsn charge_meter

* LADDER AND SUMMING-NODE BIAS
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
vcmi vcmi 0 0.55
rrefp refp tap32 20
rrefn refn tap0 20
rladder0 tap1 tap0 425
rladder1 tap2 tap1 425
rladder2 tap3 tap2 425
rladder3 tap4 tap3 425
rladder4 tap5 tap4 425
rladder5 tap6 tap5 425
rladder6 tap7 tap6 425
rladder7 tap8 tap7 425
rladder8 tap9 tap8 425
rladder9 tap10 tap9 425
rladder10 tap11 tap10 425
rladder11 tap12 tap11 425
rladder12 tap13 tap12 425
rladder13 tap14 tap13 425
rladder14 tap15 tap14 425
rladder15 tap16 tap15 425
rladder16 tap17 tap16 425
rladder17 tap18 tap17 425
rladder18 tap19 tap18 425
rladder19 tap20 tap19 425
rladder20 tap21 tap20 425
rladder21 tap22 tap21 425
rladder22 tap23 tap22 425
rladder23 tap24 tap23 425
rladder24 tap25 tap24 425
rladder25 tap26 tap25 425
rladder26 tap27 tap26 425
rladder27 tap28 tap27 425
rladder28 tap29 tap28 425
rladder29 tap30 tap29 425
rladder30 tap31 tap30 425
rladder31 tap32 tap31 425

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

.csparam supply_level={vdd}
.csparam frequency={fin}

.control
set num_threads=1
save v(vinp) v(vinn) v(busp) v(busn) v(xp.gate) v(xn.gate) v(inlow) v(inmid) v(inhigh) v(outlow) v(outmid) v(outhigh) v(bustop) v(busmid) v(qtop) v(qmid) v(qsp) v(qsn)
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

* BOOST
* gate over bus in mid-TRACK, the lower of the two ends of the range
meas tran boost_top find gsp at=215n
meas tran boost_bottom find gsn at=215n
let boost_v = (boost_top lt boost_bottom)*boost_top + (boost_top ge boost_bottom)*boost_bottom
let boost_fraction = boost_v/supply_level
echo "boost_fraction = $&boost_fraction"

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
* The area over the normalised step response, which for an RC tree is the Elmore delay. On the bus
* node it is (100 ohm + switch) times every capacitance behind the switch. On the plate charge it
* adds the bus switch and the inner-plate switch in series with each Cs.
meas tran bustop0 find v(bustop) at=212n
meas tran bustop1 find v(bustop) at=224n
meas tran bustoparea integ v(bustop) from=212n to=224n
meas tran busmid0 find v(busmid) at=212n
meas tran busmid1 find v(busmid) at=224n
meas tran busmidarea integ v(busmid) from=212n to=224n
meas tran qtop0 find v(qtop) at=212n
meas tran qtop1 find v(qtop) at=224n
meas tran qtoparea integ v(qtop) from=212n to=224n
meas tran qmid0 find v(qmid) at=212n
meas tran qmid1 find v(qmid) at=224n
meas tran qmidarea integ v(qmid) from=212n to=224n
let tau_bus_top = (bustop1*12n - bustoparea)/(bustop1 - bustop0)
let tau_bus_mid = (busmid1*12n - busmidarea)/(busmid1 - busmid0)
let tau_charge_top = (qtop1*12n - qtoparea)/(qtop1 - qtop0)
let tau_charge_mid = (qmid1*12n - qmidarea)/(qmid1 - qmid0)
let bus_tau_ns = 1e9*((tau_bus_top gt tau_bus_mid)*tau_bus_top + (tau_bus_top le tau_bus_mid)*tau_bus_mid)
let charge_tau_ns = 1e9*((tau_charge_top gt tau_charge_mid)*tau_charge_top + (tau_charge_top le tau_charge_mid)*tau_charge_mid)
let bank_pf = abs(qmid1 - qmid0)/0.01
echo "bus_tau_ns = $&bus_tau_ns"
echo "charge_tau_ns = $&charge_tau_ns"
echo "bank_pf = $&bank_pf"

* TRACKING DISTORTION
* third harmonic of the differential plate charge over one period of the sine
linearize v(qsp) v(qsn)
let window = time ge 66.667n
let phase = 2*pi*frequency*time
let charge = v(qsp) - v(qsn)
let charge = charge - mean(charge*window)/mean(window)
let c1 = mean(charge*cos(phase)*window)/mean(window)
let s1 = mean(charge*sin(phase)*window)/mean(window)
let c3 = mean(charge*cos(3*phase)*window)/mean(window)
let s3 = mean(charge*sin(3*phase)*window)/mean(window)
let hd3_dbc = 10*log10((c3*c3 + s3*s3)/(c1*c1 + s1*s1))
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
