Comparator decision time, attenuation and preamplifier gain on tap pair 20
.include "../build/xschem/comparator.spice"

* TAP PAIR 20 AND OVERDRIVE STEPS
.param dtap = {(vrefp - vrefn) * 4 / 16}
.param tapp = {vrefn + 20 * (vrefp - vrefn) / 32}
.param tapn = {vrefn + 12 * (vrefp - vrefn) / 32}
.param od0 = -300m
.param od1 = 5m
.param od2 = 1m
.param od3 = -1m
.param od4 = 300m
.param od5 = -1m
.param od6 = 1m
.param dstep = 10m

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vbias vddb 0 {vdd}
ibias vddb vb 10u
xmb vb vb vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* TAPS THROUGH THE LADDER IMPEDANCE
vtapp tapp_src 0 {tapp}
vtapn tapn_src 0 {tapn}
rtapp tapp_src tapp 6.4k
rtapn tapn_src tapn 6.4k

* RESIDUE AMPLIFIER OUTPUT
vsigp sigp_src 0 pwl(0 {vcm + (dtap + od0) / 2}
+ 110n {vcm + (dtap + od0) / 2} 111n {vcm + (dtap + od1) / 2}
+ 210n {vcm + (dtap + od1) / 2} 211n {vcm + (dtap + od2) / 2}
+ 310n {vcm + (dtap + od2) / 2} 311n {vcm + (dtap + od3) / 2}
+ 410n {vcm + (dtap + od3) / 2} 411n {vcm + (dtap + od4) / 2}
+ 510n {vcm + (dtap + od4) / 2} 511n {vcm + (dtap + od5) / 2}
+ 610n {vcm + (dtap + od5) / 2} 611n {vcm + (dtap + od6) / 2}
+ 760n {vcm + (dtap + od6) / 2} 761n {vcm + (dtap + od6) / 2 + dstep})
vsign sign_src 0 pwl(0 {vcm - (dtap + od0) / 2}
+ 110n {vcm - (dtap + od0) / 2} 111n {vcm - (dtap + od1) / 2}
+ 210n {vcm - (dtap + od1) / 2} 211n {vcm - (dtap + od2) / 2}
+ 310n {vcm - (dtap + od2) / 2} 311n {vcm - (dtap + od3) / 2}
+ 410n {vcm - (dtap + od3) / 2} 411n {vcm - (dtap + od4) / 2}
+ 510n {vcm - (dtap + od4) / 2} 511n {vcm - (dtap + od5) / 2}
+ 610n {vcm - (dtap + od5) / 2} 611n {vcm - (dtap + od6) / 2})
rsigp sigp_src sigp 1k
rsign sign_src sign 1k

* FINE COMPARATOR PHASES
vphref phref_src 0 pulse(0 {vdd} 0 0.2n 0.2n 36.8n 100n)
vphrefb phrefb_src 0 pulse({vdd} 0 0 0.2n 0.2n 36.8n 100n)
vphrstb phrstb_src 0 pulse({vdd} 0 0 0.2n 0.2n 35.8n 100n)
vphsig phsig_src 0 pulse(0 {vdd} 37.5n 0.2n 0.2n 61.8n 100n)
vphsigb phsigb_src 0 pulse({vdd} 0 37.5n 0.2n 0.2n 61.8n 100n)
vstrobe strobe_src 0 pulse(0 {vdd} 87.5n 0.2n 0.2n 24.8n 100n)
rphref phref_src phref 300
rphrefb phrefb_src phrefb 300
rphrstb phrstb_src phrstb 300
rphsig phsig_src phsig 300
rphsigb phsigb_src phsigb 300
rstrobe strobe_src strobe 300

xdut sigp sign tapp tapn phref phrefb phrstb phsig phsigb strobe out vb vdd vss comparator
cout out 0 20f

.control
set num_threads=1
save v(out) v(strobe) v(vdd) i(vdd) i(vsigp) v(sigp) v(xdut.gp) v(xdut.gn) v(xdut.ap) v(xdut.an) v(xdut.dp) v(xdut.dn)
tran 20p 800n

* DECISION TIME AT 1 MV
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2
meas tran td2 trig v(strobe) val=$&half rise=1 td=280n targ v(out) val=$&half rise=1 td=280n
meas tran td6 trig v(strobe) val=$&half rise=1 td=680n targ v(out) val=$&half rise=1 td=680n
let decision = 1e9 * max(td2, td6)
echo "decision_ns = $&decision"

* DECISIONS
compose expect values 0 1 1 0 1 0 1
let wrong = 0
let k = 0
while k < 7
  let tsample = k * 100n + 97.5n
  meas tran vout find v(out) at=$&tsample
  let high = vout gt half
  let wrong = wrong + abs(high - expect[k])
  let k = k + 1
end
echo "wrong_decisions = $&wrong"

* ATTENUATION AND GAIN FROM THE 5 MV AND -1 MV CYCLES
let gate = v(xdut.gp) - v(xdut.gn)
let plate = v(xdut.ap) - v(xdut.an)
let drain = v(xdut.dp) - v(xdut.dn)
meas tran g0 find gate at=387n
meas tran g1 find gate at=187n
meas tran a0 find plate at=387n
meas tran a1 find plate at=187n
meas tran d0 find drain at=387n
meas tran d1 find drain at=187n
let attenuation = (g1 - g0) / (a1 - a0)
let preamp_gain = (d1 - d0) / (g1 - g0)
echo "attenuation = $&attenuation"
echo "preamp_gain = $&preamp_gain"

* SUPPLY CURRENT OVER ONE PERIOD
meas tran isupply avg i(vdd) from=300n to=400n
let current_ua = -1e6 * isupply
echo "current_ua = $&current_ua"

* SIGNAL NODE LOAD FROM A 10 MV STEP ON SIGP
meas tran qsig integ i(vsigp) from=759n to=785n
meas tran vs0 find v(sigp) at=759n
meas tran vs1 find v(sigp) at=785n
let sig_load_ff = -1e15 * qsig / (vs1 - vs0)
echo "sig_load_ff = $&sig_load_ff"
.endc
.end
