* start-up of the whole converter from a supply ramp with empty capacitors
.include "../spice/residue_path.spice"
.include "../spice/adc.spice"

.param period=100n
.param tclk={period/4}
.param tramp=200n
.param trelease=300n
.param conversions=15
.param tstop={trelease + (conversions + 1.5)*period}

* SUPPLY AND REFERENCES
* Every source rises with the supply, and the run starts with every node at 0 V.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vrefp vrefp_src 0 pwl(0 0 {tramp} {vrefp})
vrefn vrefn_src 0 pwl(0 0 {tramp} {vrefn})
vcm vcm_src 0 pwl(0 0 {tramp} {vcm})
rrefp vrefp_src vrefp 20
rrefn vrefn_src vrefn 20
rcm vcm_src vcm 20
ibias 0 ibias pwl(0 0 {tramp} 20u)
rbias ibias 0 1meg
cbias ibias 0 0.2p

* INPUT
* A slow ramp over 80% of full scale, so every conversion checks a different code.
vramp vramp 0 pwl(0 -0.48 {trelease} -0.48 {tstop} 0.48)
binp vinp_src 0 v=v(vcm_src) + v(vramp)/2
binn vinn_src 0 v=v(vcm_src) - v(vramp)/2
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* CLOCK AND RESET
* The clock runs from the start, and reset is released once the supply is up.
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p {tclk/2 - 200p} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trelease - 10n} 0 {trelease - 9.8n} {vdd})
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

.csparam tstop={tstop}

.control
set num_threads=1
save vinp vinn xdut.ph1e d0 d1 d2 d3 d4 d5 d6 vdd
tran 1n $&tstop uic
let vin = v(vinp) - v(vinn)
let ph1e = v(xdut.ph1e)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vin ph1e supply d0 d1 d2 d3 d4 d5 d6
rusage
.endc
.end
