.include "../spice/residue_path.spice"
.include "../spice/adc.spice"

.param tclk={period/4}
.param tfirst={tclk + 5n}
.param tsample={tfirst + tclk}
.param warmup=2
.param conversions=100
.param vlow=-0.6
.param vhigh=0.6
.param tstart={tsample + warmup*period}
.param tend={tsample + (warmup + conversions - 1)*period}
.param tstop={tend + 1.3*period}

* SUPPLY AND REFERENCES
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

* INPUT
* Held at -FS over the warm-up, then one full-scale ramp across the recorded conversions.
vramp vramp 0 pwl(0 {vlow} {tstart} {vlow} {tend} {vhigh} {tstop} {vhigh})
binp vinp_src 0 v={vcm} + v(vramp)/2
binn vinn_src 0 v={vcm} - v(vramp)/2
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p {tclk/2 - 200p} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {tclk - 5n} 0 {tclk - 4.8n} {vdd})
rrst rst_src rst_n 50

* CONVERTER AND LOADS
xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk rst_n d6 d5 d4 d3 d2 d1 d0 dvalid adc
cd6 d6 0 20f
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cdvalid dvalid 0 20f

* POWER
* Every supply, reference and bias source, averaged over the recorded conversions.
bpower power 0 v=-v(vdd)*i(vdd) - v(vrefp_src)*i(vrefp) - v(vrefn_src)*i(vrefn) - v(vcm_src)*i(vcm) + v(ibias)*20u
rpower power 0 1meg
.meas tran power_w avg v(power) from={tstart} to={tend}

.csparam tstop={tstop}

.control
set num_threads=1
save vinp vinn xdut.ph1e d0 d1 d2 d3 d4 d5 d6 vdd power
tran 1n $&tstop
let vin = v(vinp) - v(vinn)
let ph1e = v(xdut.ph1e)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vin ph1e supply d0 d1 d2 d3 d4 d5 d6
rusage
rusage tranpoints rejected traniter
.endc
