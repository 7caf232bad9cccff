Comparator input-referred offset on tap pairs 31, 1 and 16
.include "../build/xschem/comparator.spice"

.param step = {(vrefp - vrefn) / 32}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vbias vddb 0 {vdd}
ibias vddb vb 10u
xmb vb vb vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* FINE COMPARATOR PHASES
* PHSIG starts 0.3 ns after PHREF has fallen whatever the edge, so a slower edge
* (--at phase_edge=1n) tests only the order of the switches on each edge.
.param phase_edge = 0.2n
vphref phref_src 0 pulse(0 {vdd} 0 {phase_edge} {phase_edge} {37n - phase_edge} 100n)
vphrefb phrefb_src 0 pulse({vdd} 0 0 {phase_edge} {phase_edge} {37n - phase_edge} 100n)
* the inner reset opens 1 ns before the tap switches, as the phase driver's PTRB does
vphrstb phrstb_src 0 pulse({vdd} 0 0 {phase_edge} {phase_edge} {36n - phase_edge} 100n)
vphsig phsig_src 0 pulse(0 {vdd} {37.3n + phase_edge} {phase_edge} {phase_edge} {62.6n - 4 * phase_edge} 100n)
vphsigb phsigb_src 0 pulse({vdd} 0 {37.3n + phase_edge} {phase_edge} {phase_edge} {62.6n - 4 * phase_edge} 100n)
vstrobe strobe_src 0 pulse(0 {vdd} 87.5n {phase_edge} {phase_edge} {25n - phase_edge} 100n)

* ONE COMPARATOR ON TAP PAIR K
* The search source vx<k> adds x/2 on each side and is altered between strobes.
.subckt bench_pair vdd vss vb phref_src phrefb_src phrstb_src phsig_src phsigb_src strobe_src out k=16
vtapp tapp_src 0 {vrefn + k * step}
vtapn tapn_src 0 {vrefn + (32 - k) * step}
rtapp tapp_src tapp 6.4k
rtapn tapn_src tapn 6.4k
vsigp sigp_mid 0 {vcm + (k - 16) * step}
vsign sign_mid 0 {vcm - (k - 16) * step}
vxp sigp_src sigp_mid dc 0
vxn sign_mid sign_src dc 0
rsigp sigp_src sigp 1k
rsign sign_src sign 1k
rphref phref_src phref 300
rphrefb phrefb_src phrefb 300
rphrstb phrstb_src phrstb 300
rphsig phsig_src phsig 300
rphsigb phsigb_src phsigb 300
rstrobe strobe_src strobe 300
xcomparator sigp sign tapp tapn phref phrefb phrstb phsig phsigb strobe out vb vdd vss comparator
cout out 0 20f
.ends

xpair31 vdd vss vb phref_src phrefb_src phrstb_src phsig_src phsigb_src strobe_src out31 bench_pair k=31
xpair1 vdd vss vb phref_src phrefb_src phrstb_src phsig_src phsigb_src strobe_src out1 bench_pair k=1
xpair16 vdd vss vb phref_src phrefb_src phrstb_src phsig_src phsigb_src strobe_src out16 bench_pair k=16

.control
set num_threads=1
save v(out31) v(out1) v(out16) v(vdd)

* BISECTION OVER STROBE CYCLES
* Two settling cycles, eleven halvings of +-24 mV, then one cycle 0.25 mV either side of the result.
compose lo values -24m -24m -24m
compose hi values 24m 24m 24m
let x = 0 * lo
let check = 0 * lo
let verified = 0 * lo
let last = 14
let k = 1
while k <= last
  let tstop = k * 100n + 110n
  stop when time = $&tstop
  let k = k + 1
end
let tend = last * 100n + 111n
tran 50p $&tend

let k = 1
while k <= last
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  compose decision values v(out31)[length(v(out31)) - 1] v(out1)[length(v(out1)) - 1] v(out16)[length(v(out16)) - 1]
  let high = decision gt half
  if k >= 2 & k <= 12
    let hi = high * x + (1 - high) * hi
    let lo = high * lo + (1 - high) * x
  end
  if k = 13
    let check = 1 - high
  end
  if k = 14
    let verified = check * high
  end
  if k <= 11
    let x = (lo + hi) / 2
  end
  if k = 12
    let x = (lo + hi) / 2 - 0.25m
  end
  if k = 13
    let x = (lo + hi) / 2 + 0.25m
  end
  let xp31 = x[0] / 2
  let xp1 = x[1] / 2
  let xp16 = x[2] / 2
  alter v.xpair31.vxp dc = $&xp31
  alter v.xpair31.vxn dc = $&xp31
  alter v.xpair1.vxp dc = $&xp1
  alter v.xpair1.vxn dc = $&xp1
  alter v.xpair16.vxp dc = $&xp16
  alter v.xpair16.vxn dc = $&xp16
  resume
  let k = k + 1
end

let offset = 1000 * (lo + hi) / 2
let offset31 = offset[0]
let offset1 = offset[1]
let offset16 = offset[2]
if verified[0] = 1
  echo "offset_mv = $&offset31"
end
if verified[1] = 1
  echo "offset_pair1_mv = $&offset1"
end
if verified[2] = 1
  echo "offset_pair16_mv = $&offset16"
end
.endc
.end
