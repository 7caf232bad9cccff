phase driver break-before-make on its loaded lines
.include "../build/xschem/phase_driver.spice"

.param period = 100n
.param tclk = {period/4}

* GATE LOADS
* Cox from 3.9 eps0 over the kit's toxe (4.148 nm n, 4.23 nm p), overlaps from its cgso and cgdo,
* widths and lengths in um
.param coxn = 8.33f
.param coxp = 8.16f
.param ovn = 0.245f
.param ovp = 0.052f
.param ovnlvt = 0.239f
.param ovplvt = 0.020f
.func gate(w, l, cox, ov) {cox*w*l + 2*ov*w}
* PH1 gates of one bootstrap (M2, M4, M5, M8 and M11)
.param bootph1 = {gate(4, 0.15, coxn, ovn) + gate(0.42, 0.3, coxp, ovp) + gate(0.42, 0.3, coxn, ovn) + gate(1, 0.15, coxp, ovp) + gate(1, 0.15, coxn, ovn)}

* SUPPLY AND LOGIC PHASES
vdd vdd 0 {vdd}
vtrack track 0 pulse(0 {vdd} 0 200p 200p {tclk - 200p} {period})
vstrc strc 0 pulse(0 {vdd} {tclk - period} 200p 200p {3*tclk - 200p} {period})
vamp amp 0 pulse(0 {vdd} {1.5*tclk - period} 200p 200p {2.5*tclk - 200p} {period})
vstrf strf 0 pulse(0 {vdd} {3.5*tclk - period} 200p 200p {tclk - 200p} {period})

xphase track strc amp strf ph1 ph1b ph1e ph1eb ph2 ph2b ampr amprb amps ampsb pa pab pt ptb ptrb parb strco strfo vdd 0 phase_driver

* SAMPLING AND SUBTRACTOR LINES
* 16 bus switches and the two bootstraps on PH1 and PH1B, 16 tap switches on PH2 and PH2B
cph1 ph1 0 {16*gate(6, 0.15, coxn, ovnlvt) + 2*bootph1 + 20f}
cph1b ph1b 0 {16*gate(24, 0.35, coxp, ovplvt) + 2*gate(8, 0.15, coxp, ovp) + 20f}
cph2 ph2 0 {16*gate(4, 0.15, coxn, ovnlvt) + 50f}
cph2b ph2b 0 {16*gate(12, 0.35, coxp, ovplvt) + 50f}

* 16 inner resets and the offset store
cph1e ph1e 0 {16*gate(1, 0.15, coxn, ovn) + 10f + 20f}
cph1eb ph1eb 0 {23f + 20f}

* RESIDUE AMPLIFIER LINES
* gates of the feedback, CMFB, select and offset store cells, from their netlists
campr ampr 0 {37f + 20f}
camprb amprb 0 {32f + 20f}
camps amps 0 {38f + 20f}
campsb ampsb 0 {46f + 20f}

* COMPARATOR LINES
* line estimates only, since no gap is taken on them
cpa pa 0 50f
cpab pab 0 50f
cpt pt 0 50f
cptb ptb 0 50f
cptrb ptrb 0 50f
cparb parb 0 50f
cstrco strco 0 50f
cstrfo strfo 0 50f

.csparam half = {vdd/2}

.control
set num_threads=1
save v(track) v(amp) v(ph1) v(ph1b) v(ph1e) v(ph2) v(ph2b) v(ampr) v(amps)
tran 5p 210n

* RISE 1 AT 125 NS
* TRACK falls: PH1E, then PH1 and PH1B, then PH2 and PH2B
meas tran ph1e_fall when v(ph1e)=$&half fall=1 td=120n
meas tran ph1_fall when v(ph1)=$&half fall=1 td=120n
meas tran ph1b_rise when v(ph1b)=$&half rise=1 td=120n
meas tran ph2_rise when v(ph2)=$&half rise=1 td=120n
meas tran ph2b_fall when v(ph2b)=$&half fall=1 td=120n

* FALL 1 AT 137.5 NS
meas tran ampr_rise when v(ampr)=$&half rise=1 td=135n
meas tran amps_rise when v(amps)=$&half rise=1 td=135n

* RISE 0 AT 200 NS
* TRACK rises and AMP falls: PH2 and PH2B, AMPS, then PH1, PH1B and PH1E
meas tran ph2_fall when v(ph2)=$&half fall=1 td=195n
meas tran ph2b_rise when v(ph2b)=$&half rise=1 td=195n
meas tran amps_fall when v(amps)=$&half fall=1 td=195n
meas tran ph1_rise when v(ph1)=$&half rise=1 td=195n
meas tran ph1b_fall when v(ph1b)=$&half fall=1 td=195n
meas tran ph1e_rise when v(ph1e)=$&half rise=1 td=195n

* GAPS
* A transmission gate counts as off once both of its lines have crossed mid-rail, and as on once
* either has.
let gap_ph2_ph1_rise0_ns = 1e9*(ph1_rise - ph2_fall)
let gap_ph2b_ph1b_rise0_ns = 1e9*(ph1b_fall - ph2b_rise)
let tap_off = (ph2_fall gt ph2b_rise)*ph2_fall + (ph2_fall le ph2b_rise)*ph2b_rise
let bus_on = (ph1_rise lt ph1b_fall)*ph1_rise + (ph1_rise ge ph1b_fall)*ph1b_fall
let gap_tap_bus_rise0_ns = 1e9*(bus_on - tap_off)
let gap_amps_ph1e_ns = 1e9*(ph1e_rise - amps_fall)
let gap_ph1e_ph1_ns = 1e9*(ph1_fall - ph1e_fall)
let gap_ph1e_ph1b_ns = 1e9*(ph1b_rise - ph1e_fall)
let gap_ph1_ph2_rise1_ns = 1e9*(ph2_rise - ph1_fall)
let gap_ph1b_ph2b_rise1_ns = 1e9*(ph2b_fall - ph1b_rise)
let bus_off = (ph1_fall gt ph1b_rise)*ph1_fall + (ph1_fall le ph1b_rise)*ph1b_rise
let tap_on = (ph2_rise lt ph2b_fall)*ph2_rise + (ph2_rise ge ph2b_fall)*ph2b_fall
let gap_bus_tap_rise1_ns = 1e9*(tap_on - bus_off)
let gap_ampr_amps_ns = 1e9*(amps_rise - ampr_rise)
let gaps = vector(10)
let gaps[0] = gap_ph2_ph1_rise0_ns
let gaps[1] = gap_ph2b_ph1b_rise0_ns
let gaps[2] = gap_tap_bus_rise0_ns
let gaps[3] = gap_amps_ph1e_ns
let gaps[4] = gap_ph1e_ph1_ns
let gaps[5] = gap_ph1e_ph1b_ns
let gaps[6] = gap_ph1_ph2_rise1_ns
let gaps[7] = gap_ph1b_ph2b_rise1_ns
let gaps[8] = gap_bus_tap_rise1_ns
let gaps[9] = gap_ampr_amps_ns
let min_gap_ns = vecmin(gaps)
echo "gap_ph2_ph1_rise0_ns = $&gap_ph2_ph1_rise0_ns"
echo "gap_ph2b_ph1b_rise0_ns = $&gap_ph2b_ph1b_rise0_ns"
echo "gap_tap_bus_rise0_ns = $&gap_tap_bus_rise0_ns"
echo "gap_amps_ph1e_ns = $&gap_amps_ph1e_ns"
echo "gap_ph1e_ph1_ns = $&gap_ph1e_ph1_ns"
echo "gap_ph1e_ph1b_ns = $&gap_ph1e_ph1b_ns"
echo "gap_ph1_ph2_rise1_ns = $&gap_ph1_ph2_rise1_ns"
echo "gap_ph1b_ph2b_rise1_ns = $&gap_ph1b_ph2b_rise1_ns"
echo "gap_bus_tap_rise1_ns = $&gap_bus_tap_rise1_ns"
echo "gap_ampr_amps_ns = $&gap_ampr_amps_ns"
echo "min_gap_ns = $&min_gap_ns"
.endc
.end
