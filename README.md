# Subranging ADC: 7-bit, 10 MS/s, SKY130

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

Every figure comes from the schematic: transistors with junction areas and estimated wire loads,
no layout. The run is `.ci/run` on a clean clone of this repository (`signoff run
signoff/adc.toml`, ngspice 45, gear integration, 2026-12-20), except where a row says otherwise.
The logic rows come from the RTL in Icarus.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| ramp_typical: ramp code error, 10 MS/s | <= 1 LSB | 1 LSB | - | - | schematic |
| ramp_corners: ramp code error, 10 MS/s, every corner | <= 1 LSB | 1 LSB | 1 LSB | 1 LSB (void run, own data; clean trapezoidal run 1 LSB) | schematic, open (`tool:`) |
| ramp_15msps: ramp code error, 15 MS/s (stretch) | <= 1 LSB | 1 LSB | - | - | schematic |
| power: total power at 10 MS/s | <= 8 mW | 2.344 mW | - | - | schematic |
| startup: conversions after reset to valid codes | <= 10 | 3 | 3 | 1 (void run, own data) | schematic, open (`tool:`) |
| settling: residue error 40 ns after select | <= 10 mV | 1.829 mV | 1.264 mV | 3.307 mV | schematic |
| phase_margin: RA differential phase margin | >= 60 deg | 90.31 deg | 95.93 deg | 88.73 deg | schematic |
| cm_phase_margin: RA common-mode phase margin | >= 60 deg | 76.01 deg | 75.72 deg | 75.29 deg | schematic |
| fine_offset_sigma: fine comparator offset sigma, 30 samples | <= 5 mV | 1.339 mV | - | - | schematic |
| logic_bench: logic testbench mismatches | 0 | 0 | - | - | RTL in Icarus |
| logic_reset: unknown outputs after reset | 0 | 0 | - | - | RTL in Icarus |

- ramp_corners and startup stay open (`tool:` rows in `signoff/pending`). ngspice's Icarus shim
  prints "time reversal" errors of 2 to 3 ps at ff_hot under gear integration, and at ss_cold under
  trapezoidal integration. A run with such a line is void. The ff_hot ramp figure comes from the
  earlier trapezoidal run, which was clean there. The ff_hot start-up figure is the void run's own
  data.
- Settling belongs to the extracted residue path, which is not drawn yet. The figure above is
  from the schematic.
- The model rows, the logic's OpenROAD flow, the layout, the digital self-test, two planted faults
  and the crossed corners are not built yet. `signoff/pending` lists each.

![ramp at tt](doc/plots/ramp_tt.png)

### Simulation time

The first single ramp at tt (110 conversions, trapezoidal integration) took 2,438 s of one core.
That is about 22 s a conversion for some 1,300 BSIM4 devices, plus 100 s of parsing. It is over
40 minutes, so the ramp runs as four side-by-side slices of 25 conversions, each after its own
10 warm-up conversions. In the final CI run on 8 cores, with every bench running at once, each
bench took this much wall time (ngspice's own count):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ramp (longest of 4 slices) | 2,524 s | 2,448 s | void |
| ramp15 (longest of 4 slices) | 2,441 s | - | - |
| startup (one run) | 2,219 s | 1,254 s | 2,027 s |

The sign-off itself took 2,525 s of the run, and the whole of `.ci/run` 44 minutes.

## Set-up on a fresh machine

The typical-corner ramp of the whole converter (four slices of about 14 minutes of one core each):

    make ramp

The tests (the logic's testbench is part of the sign-off, the measurements have pytest tests):

    make test

`.ci/run` installs what is missing, builds everything, runs `make test`, then `signoff run` on
every configuration in `signoff/`, the bootstrap oxide check at every corner (`make bootstrap`),
and prints the pending list and the time of each whole-converter bench.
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
