* residue amplifier output offset with the offset stored in the reset
.include "../spice/residue_path.spice"

.param period=100n
.param tclk={period/4}
* From a cold start the store converges by about half a conversion at ss_cold on the extraction,
* so four conversions come before the one that is read.
.param conversions=5
.param tstop={conversions*period}

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
vcm vcm_src 0 {vcm}
rrefp vrefp_src vrefp 20
rrefn vrefn_src vrefn 20
rcm vcm_src vcm 20
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 0.2p
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 ladder
xbias ibias vbn vcmi vdd 0 vbp vcp vcn vbn_ota vbcm bias

* PHASES
vtrack track 0 pulse(0 {vdd} 0 200p 200p {tclk - 200p} {period})
vstrc strc 0 pulse(0 {vdd} {tclk} 200p 200p {3*tclk - 200p} {period})
vamp amp 0 pulse(0 {vdd} {1.5*tclk} 200p 200p {2.5*tclk - 200p} {period})
vstrf strf 0 pulse(0 {vdd} {3.5*tclk} 200p 200p {tclk - 200p} {period})
xphase track strc amp strf ph1 ph1b ph1e ph1eb ph2 ph2b ampr amprb amps ampsb pa pab pt ptb ptrb parb strco strfo vdd 0 phase_driver
cwpa pa 0 50f
cwpab pab 0 50f
cwpt pt 0 50f
cwptb ptb 0 50f
cwptrb ptrb 0 50f
cwparb parb 0 50f
cwstrc strco 0 50f
cwstrf strfo 0 50f

* INPUT AT THE MIDDLE OF RANGE 3
* Range 3 stays selected, so the residue is the RA's offset plus what the taps leave.
vinp vinp_src 0 {vcm - 37.5m}
vinn vinn_src 0 {vcm + 37.5m}
rinp vinp_src vinp 100
rinn vinn_src vinn 100
xbootp vinp busp ph1 ph1b vdd 0 bootstrap
xbootn vinn busn ph1 ph1b vdd 0 bootstrap
vsel3 selin3 0 {vdd}

* RESIDUE PATH
* The fine flash is its input capacitance, 342 fF a side from .ac at ss_cold, so that a
* mismatch sample takes seconds. The comparators' own offsets are the offset bench's.
xres busp busn t2 t6 t10 t14 t18 t22 t26 t30 vcmi vcm ph1e ph1eb ph1 ph1b ph2 ph2b ampr amprb amps ampsb
+ 0 0 0 selin3 0 0 0 0 resp resn vbp vcp vcn vbn_ota vbcm vdd 0 residue_path
cflashp resp 0 342f
cflashn resn 0 342f

.csparam tstop={tstop}

.control
set num_threads=1
save resp resn amps vinp vinn t14 t18
tran 1n $&tstop
let res = v(resp) - v(resn)
let ideal = 4*((v(vinp) - v(vinn)) - (v(t14) - v(t18)))

* end of the last AMP, 58 ns after residue select
meas tran tsel when v(amps)=0.9 rise=5
let tend = tsel + 58n
meas tran residue_v find res at=$&tend
meas tran ideal_v find ideal at=$&tend
let output_offset_mv = 1e3*(residue_v - ideal_v)
echo "output_offset_mv = $&output_offset_mv"
.endc
.end
