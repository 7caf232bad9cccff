* residue path settling with the fine flash as load
.include "../spice/residue_path.spice"

.param period=100n
.param tclk={period/4}
.param warmup=3
.param tstop={(warmup + 5)*period}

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
xflash_ladder vrefp vrefn ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 ft31 0 flash_ladder
xbias ibias vbn vcmi vdd 0 vbp vcp vcn vbn_ota vbcm bias

* PHASES
* The logic's phases come from sources with its timing, through the real phase driver.
vtrack track 0 pulse(0 {vdd} 0 200p 200p {tclk - 200p} {period})
vstrc strc 0 pulse(0 {vdd} {tclk} 200p 200p {3*tclk - 200p} {period})
vamp amp 0 pulse(0 {vdd} {1.5*tclk} 200p 200p {2.5*tclk - 200p} {period})
vstrf strf 0 pulse(0 {vdd} {3.5*tclk} 200p 200p {tclk - 200p} {period})
xphase track strc amp strf ph1 ph1b ph1e ph1eb ph2 ph2b ampr amprb amps ampsb pa pab pt ptb ptrb parb strco strfo vdd 0 phase_driver

* SELECT
* Range 3 for the warm-up and both full-scale residues, then ranges 0, 7 and 1.
* Range 3 has the weakest tap switches at ss_cold, range 1 the highest ladder resistance.
vsel3 selin3 0 pwl(0 0 {1.5*tclk} 0 {1.5*tclk + 0.2n} {vdd} {(warmup + 2)*period} {vdd} {(warmup + 2)*period + 0.2n} 0)
vsel0 selin0 0 pwl(0 0 {(warmup + 2)*period + 1.5*tclk} 0 {(warmup + 2)*period + 1.5*tclk + 0.2n} {vdd} {(warmup + 3)*period} {vdd} {(warmup + 3)*period + 0.2n} 0)
vsel7 selin7 0 pwl(0 0 {(warmup + 3)*period + 1.5*tclk} 0 {(warmup + 3)*period + 1.5*tclk + 0.2n} {vdd} {(warmup + 4)*period} {vdd} {(warmup + 4)*period + 0.2n} 0)
vsel1 selin1 0 pwl(0 0 {(warmup + 4)*period + 1.5*tclk} 0 {(warmup + 4)*period + 1.5*tclk + 0.2n} {vdd})
vsel2 selin2 0 0
vsel4 selin4 0 0
vsel5 selin5 0 0
vsel6 selin6 0 0

* INPUT
* Residues of +500 mV and -500 mV in range 3, then -140 mV in range 0, +140 mV in range 7 and
* -100 mV in range 1.
* Each level changes in mid-AMP, while the bus is off the input.
.param tw={warmup*period}
vdiff vdiff 0 pwl(0 -0.075 {tw - period/2} -0.075 {tw - period/2 + 1n} 0.05 {tw + period/2} 0.05 {tw + period/2 + 1n} -0.2
+ {tw + 1.5*period} -0.2 {tw + 1.5*period + 1n} -0.56 {tw + 2.5*period} -0.56 {tw + 2.5*period + 1n} 0.56
+ {tw + 3.5*period} 0.56 {tw + 3.5*period + 1n} -0.4)
binp vinp_src 0 v={vcm} + v(vdiff)/2
binn vinn_src 0 v={vcm} - v(vdiff)/2
rinp vinp_src vinp 100
rinn vinn_src vinn 100
xbootp vinp busp ph1 ph1b vdd 0 bootstrap
xbootn vinn busn ph1 ph1b vdd 0 bootstrap

* RESIDUE PATH
xres busp busn t2 t6 t10 t14 t18 t22 t26 t30 vcmi vcm ph1e ph1eb ph1 ph1b ph2 ph2b ampr amprb amps ampsb
+ selin0 selin1 selin2 selin3 selin4 selin5 selin6 selin7 resp resn vbp vcp vcn vbn_ota vbcm vdd 0 residue_path

* FINE FLASH LOAD
* on the flash ladder, as in the converter
xf1 resp resn ft1 ft31 pt ptb ptrb pa pab strfo f1 vbn vdd 0 comparator
xf2 resp resn ft2 ft30 pt ptb ptrb pa pab strfo f2 vbn vdd 0 comparator
xf3 resp resn ft3 ft29 pt ptb ptrb pa pab strfo f3 vbn vdd 0 comparator
xf4 resp resn ft4 ft28 pt ptb ptrb pa pab strfo f4 vbn vdd 0 comparator
xf5 resp resn ft5 ft27 pt ptb ptrb pa pab strfo f5 vbn vdd 0 comparator
xf6 resp resn ft6 ft26 pt ptb ptrb pa pab strfo f6 vbn vdd 0 comparator
xf7 resp resn ft7 ft25 pt ptb ptrb pa pab strfo f7 vbn vdd 0 comparator
xf8 resp resn ft8 ft24 pt ptb ptrb pa pab strfo f8 vbn vdd 0 comparator
xf9 resp resn ft9 ft23 pt ptb ptrb pa pab strfo f9 vbn vdd 0 comparator
xf10 resp resn ft10 ft22 pt ptb ptrb pa pab strfo f10 vbn vdd 0 comparator
xf11 resp resn ft11 ft21 pt ptb ptrb pa pab strfo f11 vbn vdd 0 comparator
xf12 resp resn ft12 ft20 pt ptb ptrb pa pab strfo f12 vbn vdd 0 comparator
xf13 resp resn ft13 ft19 pt ptb ptrb pa pab strfo f13 vbn vdd 0 comparator
xf14 resp resn ft14 ft18 pt ptb ptrb pa pab strfo f14 vbn vdd 0 comparator
xf15 resp resn ft15 ft17 pt ptb ptrb pa pab strfo f15 vbn vdd 0 comparator
xf16 resp resn ft16 ft16 pt ptb ptrb pa pab strfo f16 vbn vdd 0 comparator
xf17 resp resn ft17 ft15 pt ptb ptrb pa pab strfo f17 vbn vdd 0 comparator
xf18 resp resn ft18 ft14 pt ptb ptrb pa pab strfo f18 vbn vdd 0 comparator
xf19 resp resn ft19 ft13 pt ptb ptrb pa pab strfo f19 vbn vdd 0 comparator
xf20 resp resn ft20 ft12 pt ptb ptrb pa pab strfo f20 vbn vdd 0 comparator
xf21 resp resn ft21 ft11 pt ptb ptrb pa pab strfo f21 vbn vdd 0 comparator
xf22 resp resn ft22 ft10 pt ptb ptrb pa pab strfo f22 vbn vdd 0 comparator
xf23 resp resn ft23 ft9 pt ptb ptrb pa pab strfo f23 vbn vdd 0 comparator
xf24 resp resn ft24 ft8 pt ptb ptrb pa pab strfo f24 vbn vdd 0 comparator
xf25 resp resn ft25 ft7 pt ptb ptrb pa pab strfo f25 vbn vdd 0 comparator
xf26 resp resn ft26 ft6 pt ptb ptrb pa pab strfo f26 vbn vdd 0 comparator
xf27 resp resn ft27 ft5 pt ptb ptrb pa pab strfo f27 vbn vdd 0 comparator
xf28 resp resn ft28 ft4 pt ptb ptrb pa pab strfo f28 vbn vdd 0 comparator
xf29 resp resn ft29 ft3 pt ptb ptrb pa pab strfo f29 vbn vdd 0 comparator
xf30 resp resn ft30 ft2 pt ptb ptrb pa pab strfo f30 vbn vdd 0 comparator
xf31 resp resn ft31 ft1 pt ptb ptrb pa pab strfo f31 vbn vdd 0 comparator
* outputs into the logic's inputs and their wire
cf1 f1 0 20f
cf2 f2 0 20f
cf3 f3 0 20f
cf4 f4 0 20f
cf5 f5 0 20f
cf6 f6 0 20f
cf7 f7 0 20f
cf8 f8 0 20f
cf9 f9 0 20f
cf10 f10 0 20f
cf11 f11 0 20f
cf12 f12 0 20f
cf13 f13 0 20f
cf14 f14 0 20f
cf15 f15 0 20f
cf16 f16 0 20f
cf17 f17 0 20f
cf18 f18 0 20f
cf19 f19 0 20f
cf20 f20 0 20f
cf21 f21 0 20f
cf22 f22 0 20f
cf23 f23 0 20f
cf24 f24 0 20f
cf25 f25 0 20f
cf26 f26 0 20f
cf27 f27 0 20f
cf28 f28 0 20f
cf29 f29 0 20f
cf30 f30 0 20f
cf31 f31 0 20f
cwpa pa 0 50f
cwpab pab 0 50f
cwpt pt 0 50f
cwptb ptb 0 50f
cwptrb ptrb 0 50f
cwstrf strfo 0 50f

.csparam tstop={tstop}

.control
set num_threads=1
save resp resn amps ph1e strfo ptrb vrefp vrefn t2 t30 t6 t26 t14 t18 ft2 ft30 ft6 ft26 ft10 ft22 ft14 ft18 vinp vinn busp busn
+ xres.xsub0.net1 xres.xsub0.net3 xres.xsub1.net1 xres.xsub1.net3 xres.xsub2.net1 xres.xsub2.net3 xres.xsub3.net1 xres.xsub3.net3 xres.xsub4.net1 xres.xsub4.net3 xres.xsub5.net1 xres.xsub5.net3 xres.xsub6.net1 xres.xsub6.net3 xres.xsub7.net1 xres.xsub7.net3
tran 0.1n $&tstop
let res = v(resp) - v(resn)
let vin = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata settling.dat res v(amps) v(ph1e)

* residue select, 40 ns later, and the end of AMP for each of the four conversions
meas tran tselp when v(amps)=0.9 rise=4
meas tran tseln when v(amps)=0.9 rise=5
meas tran tsel0 when v(amps)=0.9 rise=6
meas tran tsel7 when v(amps)=0.9 rise=7
meas tran tsel1 when v(amps)=0.9 rise=8
meas tran tsampp when v(ph1e)=0.9 fall=4
meas tran tsampn when v(ph1e)=0.9 fall=5
meas tran tsamp0 when v(ph1e)=0.9 fall=6
meas tran tsamp7 when v(ph1e)=0.9 fall=7
meas tran tsamp1 when v(ph1e)=0.9 fall=8
let t40p = tselp + 40n
let t40n = tseln + 40n
let tendp = tselp + 58n
let tendn = tseln + 58n
let tend0 = tsel0 + 58n
let tend7 = tsel7 + 58n
let tend1 = tsel1 + 58n
let tail0 = tsel0 + 55n
let tail1 = tsel1 + 55n
let vref = v(vrefp) - v(vrefn)

* The range errors are read where the fine flash reads the residue, at the strobe, since the
* strobe kicks the residue by a few mV that follow the decisions.
meas tran tstrf0 when v(strfo)=0.9 rise=1 td=$&tsel0
meas tran tstrf7 when v(strfo)=0.9 rise=1 td=$&tsel7
meas tran tstrf1 when v(strfo)=0.9 rise=1 td=$&tsel1
meas tran res40p find res at=$&t40p
meas tran res40n find res at=$&t40n
meas tran residue_pos_v find res at=$&tendp
meas tran residue_neg_v find res at=$&tendn
meas tran residue_r0_v find res at=$&tstrf0
meas tran residue_r7_v find res at=$&tstrf7
meas tran residue_r1_v find res at=$&tstrf1
meas tran vin0 find vin at=$&tsamp0
meas tran vin7 find vin at=$&tsamp7
meas tran vin1 find vin at=$&tsamp1

* The outer plates sit on their taps in AMP, so the taps count where the residue is read.
let tap_r0 = v(t2) - v(t30)
meas tran tap0 find tap_r0 at=$&tstrf0
let tap_r7 = v(t30) - v(t2)
meas tran tap7 find tap_r7 at=$&tstrf7
let tap_r1 = v(t6) - v(t26)
meas tran tap1 find tap_r1 at=$&tstrf1
let error_mv = 1e3*max(abs(res40p - residue_pos_v), abs(res40n - residue_neg_v))
let residue_error_r0_lsb = (residue_r0_v - 4*(vin0 - tap0))/(4*9.375m)
let residue_error_r7_lsb = (residue_r7_v - 4*(vin7 - tap7))/(4*9.375m)
let residue_error_r1_lsb = (residue_r1_v - 4*(vin1 - tap1))/(4*9.375m)
echo "error_mv = $&error_mv"

* output common mode late in the last AMP, against the loop bench's operating point
let out_cm = (v(resp) + v(resn))/2
let tcm_start = tsel7 + 40n
meas tran out_cm_avg avg out_cm from=$&tcm_start to=$&tend7
echo "tran_out_cm_v = $&out_cm_avg"
echo "residue_error_r0_lsb = $&residue_error_r0_lsb"
echo "residue_error_r7_lsb = $&residue_error_r7_lsb"
echo "residue_error_r1_lsb = $&residue_error_r1_lsb"
* the worst of the three, which the project's residue_error row bounds
let residue_error_lsb = abs(residue_error_r0_lsb)
if abs(residue_error_r7_lsb) > residue_error_lsb
  let residue_error_lsb = abs(residue_error_r7_lsb)
end
if abs(residue_error_r1_lsb) > residue_error_lsb
  let residue_error_lsb = abs(residue_error_r1_lsb)
end
echo "residue_error_lsb = $&residue_error_lsb"

* FLASH TAPS AT THE FINE COMPARATORS' RELEASE
* The fine comparators store their thresholds when PTRB opens their inner resets, 1.2 ns ahead
* of their tap switches, as AMP starts and SEL closes. Each pair is read there against its share
* of the reference across the equal segments, one pair step being 1 LSB.
meas tran trel0 when v(ptrb)=0.9 rise=1 td=$&tsamp0
meas tran vref_rel find vref at=$&trel0
let flash_tap_error_lsb = 0
let fpair2 = v(ft2) - v(ft30)
meas tran frel2 find fpair2 at=$&trel0
let ferr = abs(frel2 - -0.875000*vref_rel)/37.5m
if ferr > flash_tap_error_lsb
  let flash_tap_error_lsb = ferr
end
let fpair6 = v(ft6) - v(ft26)
meas tran frel6 find fpair6 at=$&trel0
let ferr = abs(frel6 - -0.625000*vref_rel)/37.5m
if ferr > flash_tap_error_lsb
  let flash_tap_error_lsb = ferr
end
let fpair10 = v(ft10) - v(ft22)
meas tran frel10 find fpair10 at=$&trel0
let ferr = abs(frel10 - -0.375000*vref_rel)/37.5m
if ferr > flash_tap_error_lsb
  let flash_tap_error_lsb = ferr
end
let fpair14 = v(ft14) - v(ft18)
meas tran frel14 find fpair14 at=$&trel0
let ferr = abs(frel14 - -0.125000*vref_rel)/37.5m
if ferr > flash_tap_error_lsb
  let flash_tap_error_lsb = ferr
end
echo "flash_tap_error_lsb = $&flash_tap_error_lsb"

* SUBTRACTOR TAPS AT THE FINE STROBE
* The PH2 kick must be gone where the selected tap's error enters the residue.
let tap_error_lsb = 0
let spair_r0 = v(t2) - v(t30)
meas tran sstr_r0 find spair_r0 at=$&tstrf0
meas tran stail_r0 find spair_r0 at=$&tail0
let serr = abs(sstr_r0 - stail_r0)/37.5m
if serr > tap_error_lsb
  let tap_error_lsb = serr
end
let spair_r1 = v(t6) - v(t26)
meas tran sstr_r1 find spair_r1 at=$&tstrf1
meas tran stail_r1 find spair_r1 at=$&tail1
let serr = abs(sstr_r1 - stail_r1)/37.5m
if serr > tap_error_lsb
  let tap_error_lsb = serr
end
echo "tap_error_lsb = $&tap_error_lsb"

* INNER NODES
* Between PH2 and SEL an unselected subtractor's inner node floats, and its switch junctions
* must not conduct.
let inner_min_v = 10
let inner_max_v = -10
meas tran low_xres_xsub0_net1 min v(xres.xsub0.net1) from=$&tsampp to=$&tend1
meas tran high_xres_xsub0_net1 max v(xres.xsub0.net1) from=$&tsampp to=$&tend1
if low_xres_xsub0_net1 < inner_min_v
  let inner_min_v = low_xres_xsub0_net1
end
if high_xres_xsub0_net1 > inner_max_v
  let inner_max_v = high_xres_xsub0_net1
end
meas tran low_xres_xsub0_net3 min v(xres.xsub0.net3) from=$&tsampp to=$&tend1
meas tran high_xres_xsub0_net3 max v(xres.xsub0.net3) from=$&tsampp to=$&tend1
if low_xres_xsub0_net3 < inner_min_v
  let inner_min_v = low_xres_xsub0_net3
end
if high_xres_xsub0_net3 > inner_max_v
  let inner_max_v = high_xres_xsub0_net3
end
meas tran low_xres_xsub1_net1 min v(xres.xsub1.net1) from=$&tsampp to=$&tend1
meas tran high_xres_xsub1_net1 max v(xres.xsub1.net1) from=$&tsampp to=$&tend1
if low_xres_xsub1_net1 < inner_min_v
  let inner_min_v = low_xres_xsub1_net1
end
if high_xres_xsub1_net1 > inner_max_v
  let inner_max_v = high_xres_xsub1_net1
end
meas tran low_xres_xsub1_net3 min v(xres.xsub1.net3) from=$&tsampp to=$&tend1
meas tran high_xres_xsub1_net3 max v(xres.xsub1.net3) from=$&tsampp to=$&tend1
if low_xres_xsub1_net3 < inner_min_v
  let inner_min_v = low_xres_xsub1_net3
end
if high_xres_xsub1_net3 > inner_max_v
  let inner_max_v = high_xres_xsub1_net3
end
meas tran low_xres_xsub2_net1 min v(xres.xsub2.net1) from=$&tsampp to=$&tend1
meas tran high_xres_xsub2_net1 max v(xres.xsub2.net1) from=$&tsampp to=$&tend1
if low_xres_xsub2_net1 < inner_min_v
  let inner_min_v = low_xres_xsub2_net1
end
if high_xres_xsub2_net1 > inner_max_v
  let inner_max_v = high_xres_xsub2_net1
end
meas tran low_xres_xsub2_net3 min v(xres.xsub2.net3) from=$&tsampp to=$&tend1
meas tran high_xres_xsub2_net3 max v(xres.xsub2.net3) from=$&tsampp to=$&tend1
if low_xres_xsub2_net3 < inner_min_v
  let inner_min_v = low_xres_xsub2_net3
end
if high_xres_xsub2_net3 > inner_max_v
  let inner_max_v = high_xres_xsub2_net3
end
meas tran low_xres_xsub3_net1 min v(xres.xsub3.net1) from=$&tsampp to=$&tend1
meas tran high_xres_xsub3_net1 max v(xres.xsub3.net1) from=$&tsampp to=$&tend1
if low_xres_xsub3_net1 < inner_min_v
  let inner_min_v = low_xres_xsub3_net1
end
if high_xres_xsub3_net1 > inner_max_v
  let inner_max_v = high_xres_xsub3_net1
end
meas tran low_xres_xsub3_net3 min v(xres.xsub3.net3) from=$&tsampp to=$&tend1
meas tran high_xres_xsub3_net3 max v(xres.xsub3.net3) from=$&tsampp to=$&tend1
if low_xres_xsub3_net3 < inner_min_v
  let inner_min_v = low_xres_xsub3_net3
end
if high_xres_xsub3_net3 > inner_max_v
  let inner_max_v = high_xres_xsub3_net3
end
meas tran low_xres_xsub4_net1 min v(xres.xsub4.net1) from=$&tsampp to=$&tend1
meas tran high_xres_xsub4_net1 max v(xres.xsub4.net1) from=$&tsampp to=$&tend1
if low_xres_xsub4_net1 < inner_min_v
  let inner_min_v = low_xres_xsub4_net1
end
if high_xres_xsub4_net1 > inner_max_v
  let inner_max_v = high_xres_xsub4_net1
end
meas tran low_xres_xsub4_net3 min v(xres.xsub4.net3) from=$&tsampp to=$&tend1
meas tran high_xres_xsub4_net3 max v(xres.xsub4.net3) from=$&tsampp to=$&tend1
if low_xres_xsub4_net3 < inner_min_v
  let inner_min_v = low_xres_xsub4_net3
end
if high_xres_xsub4_net3 > inner_max_v
  let inner_max_v = high_xres_xsub4_net3
end
meas tran low_xres_xsub5_net1 min v(xres.xsub5.net1) from=$&tsampp to=$&tend1
meas tran high_xres_xsub5_net1 max v(xres.xsub5.net1) from=$&tsampp to=$&tend1
if low_xres_xsub5_net1 < inner_min_v
  let inner_min_v = low_xres_xsub5_net1
end
if high_xres_xsub5_net1 > inner_max_v
  let inner_max_v = high_xres_xsub5_net1
end
meas tran low_xres_xsub5_net3 min v(xres.xsub5.net3) from=$&tsampp to=$&tend1
meas tran high_xres_xsub5_net3 max v(xres.xsub5.net3) from=$&tsampp to=$&tend1
if low_xres_xsub5_net3 < inner_min_v
  let inner_min_v = low_xres_xsub5_net3
end
if high_xres_xsub5_net3 > inner_max_v
  let inner_max_v = high_xres_xsub5_net3
end
meas tran low_xres_xsub6_net1 min v(xres.xsub6.net1) from=$&tsampp to=$&tend1
meas tran high_xres_xsub6_net1 max v(xres.xsub6.net1) from=$&tsampp to=$&tend1
if low_xres_xsub6_net1 < inner_min_v
  let inner_min_v = low_xres_xsub6_net1
end
if high_xres_xsub6_net1 > inner_max_v
  let inner_max_v = high_xres_xsub6_net1
end
meas tran low_xres_xsub6_net3 min v(xres.xsub6.net3) from=$&tsampp to=$&tend1
meas tran high_xres_xsub6_net3 max v(xres.xsub6.net3) from=$&tsampp to=$&tend1
if low_xres_xsub6_net3 < inner_min_v
  let inner_min_v = low_xres_xsub6_net3
end
if high_xres_xsub6_net3 > inner_max_v
  let inner_max_v = high_xres_xsub6_net3
end
meas tran low_xres_xsub7_net1 min v(xres.xsub7.net1) from=$&tsampp to=$&tend1
meas tran high_xres_xsub7_net1 max v(xres.xsub7.net1) from=$&tsampp to=$&tend1
if low_xres_xsub7_net1 < inner_min_v
  let inner_min_v = low_xres_xsub7_net1
end
if high_xres_xsub7_net1 > inner_max_v
  let inner_max_v = high_xres_xsub7_net1
end
meas tran low_xres_xsub7_net3 min v(xres.xsub7.net3) from=$&tsampp to=$&tend1
meas tran high_xres_xsub7_net3 max v(xres.xsub7.net3) from=$&tsampp to=$&tend1
if low_xres_xsub7_net3 < inner_min_v
  let inner_min_v = low_xres_xsub7_net3
end
if high_xres_xsub7_net3 > inner_max_v
  let inner_max_v = high_xres_xsub7_net3
end
echo "inner_min_v = $&inner_min_v"
echo "inner_max_v = $&inner_max_v"
.endc
.end
