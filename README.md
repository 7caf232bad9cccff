# sar7 subranging ADC — 7-bit, 10 MS/s, SKY130

Hard IP for one receive channel of an ultrasound front end: a 7-bit, 10 MS/s two-step (subranging)
converter on SKY130 at 1.8 V, with a 1.2 Vpp differential full scale. Subtraction runs in parallel
with the coarse comparison. Eight switched-capacitor subtractors sample the input and their own
sub-range reference at the same instant as the coarse flash is strobed, so every residue already
exists as charge when the coarse code is known. The coarse code only selects one of them into the
residue amplifier, which then has 48 ns of the 100 ns period to settle.

```
VINP/VINN -+-> 7 coarse comparators (tap pairs 4, 8 .. 28) -- THC[6:0] --> logic -- SEL[7:0] --+
           |                                                                                  |
           +-> 2 bootstrapped switches -> sampling bus -> 8 subtractors (tap pairs 2, 6 .. 30) <+
                                                             | the selected one
                                                             v
                                          RA: OTA, Cf, reset, SC CMFB -- RESP/RESN
                                                             v
                                  31 fine comparators (tap pairs 1 .. 31) -- THF[30:0] --> logic --> D[6:0], DVALID
VREFP/VREFN -> ladder -> every tap      CLK (4 x fs) -> clock buffer -> logic -> phase driver
IBIAS -> bias -> OTA, CMFB, comparators
```

## Results

RESULTS_TABLE

## Set-up on a fresh machine

The typical-corner ramp of the whole converter (about ramp_time at tt):

    make ramp

The tests (the Python measurement tests, then the full sign-off on every configuration in `signoff/`):

    .ci/run

The project needs the `signoff` command, which is installed on this kind of machine and is the
project's sign-off. Its last line alone says what is signed off: only `SIGNOFF PASS` is a sign-off.
`SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`), which CI
prints. The other tools are those of the machine: ngspice 45 with its Icarus shim (`ivlng.so`),
xschem, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs pytest and numpy.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) |
| VINP, VINN | input | differential input, 1.2 Vpp full scale around VCM |
| VREFP, VREFN | input | ladder ends, 1.2 V and 0.6 V |
| VCM | input | 0.9 V, RA output common mode |
| IBIAS | input | 20 uA into the IP |
| CLK | input | 4 x fs (40 MHz at 10 MS/s), both edges used |
| RST_N | input | synchronous reset, active low |
| D[6:0] | output | offset binary, 0 at -600 mV |
| DVALID | output | high from the first complete conversion after reset |

The output code is D = 16 j + F - 8, clipped to 0..127, with j the coarse ones count and F the fine
ones count. A sample taken at the falling edge of TRACK (25 ns into a conversion) appears on D at
the next conversion's start, 75 ns later.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics, netlisted into `build/xschem/` by `make` |
| `spice/` | the assemblies `residue_path` and `adc` |
| `rtl/` | the logic in SystemVerilog, run in ngspice through d_cosim with Icarus |
| `benches/` | ngspice testbenches and the logic's Icarus testbench |
| `scripts/` | measurements (ramp code error, ramp slices) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
| `tests/` | tests of the measurements, with their cases |
