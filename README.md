# Subranging ADC: 7-bit, 10 MS/s, SKY130

Hard IP for one receive channel of an ultrasound front end: a 7-bit, 10 MS/s two-step (subranging)
converter on SKY130 at 1.8 V, with a 1.2 Vpp differential full scale. Subtraction runs in parallel
with the coarse comparison. Eight switched-capacitor subtractors sample the input at the same
instant as the coarse flash is strobed, and each puts its own sub-range reference on its capacitor
while the coarse flash decides, so every residue already exists as charge when the coarse code is
known. The coarse code only selects one of them into the residue amplifier (RA), which then has
48 ns of the 100 ns period to settle. The RA stores its OTA's offset in every reset. The residue
path (the subtractor bank, select drivers, OTA with its offset store, CMFB and feedback) is drawn in
Magic, and every bench that holds it simulates its extraction.

```
VINP/VINN -+-> 7 coarse comparators (flash taps 4, 8 .. 28) -- THC[6:0] --> logic -- SEL[7:0] --+
           |                                                                                   |
           +-> 2 bootstrapped switches -> sampling bus -> 8 subtractors (ladder taps 2, 6 .. 30) <+
                                                             | the selected one
                                                             v
                            RA: OTA with offset store, Cf, reset, SC CMFB -- RESP/RESN
                                                             v
                                  31 fine comparators (flash taps 1 .. 31) -- THF[30:0] --> logic --> D[6:0], DVALID
VREFP/VREFN -> ladder (subtractor taps) and flash_ladder (comparator taps)
CLK (4 x fs) -> clock buffer -> logic -> phase driver        IBIAS -> bias -> OTA, CMFB, comparators
```

## Results

The figures come from `.ci/run` on a clean clone of this repository at commit 6aa7535 (ngspice 45,
trapezoidal integration with `rshunt=1e12`, 2026-12-22), with an empty HOME, which ran `signoff
run` on `signoff/adc.toml` and `signoff/residue_path.toml` side by side on 8 cores. The residue path
is simulated as its Magic extraction (capacitance only) in every bench that holds it: ramp, ramp15,
startup, settling, model and agreement. The rest of the converter is the schematic with junction
areas and estimated wire loads, and the loop bench holds the residue amplifier's schematic cells.
The model rows come from the real-number model with parameters from block runs at the same corner.

Both configurations ended `SIGNOFF PASS`: every row at every corner, the goals, and the four planted
faults (the residue path's missing via, the logic's correction offset, the OTA's cascode bias and a
Cf of 60 fF, now caught by the residue_error row). The run took 4,226 s and 477 core-minutes, over
the 45 minutes and 240 core-minutes aimed at (`signoff/pending`, ci_time).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| ramp_typical, ramp_corners: ramp code error, 10 MS/s | <= 1 LSB | 1 LSB | 1 LSB | 1 LSB | schematic, extracted residue path |
| ramp_15msps: ramp code error, 15 MS/s (stretch) | <= 1 LSB | 1 LSB | - | - | schematic, extracted residue path |
| power: total power at 10 MS/s | <= 8 mW | 2.448 mW | - | - | schematic, extracted residue path |
| startup: conversions after reset to valid codes | <= 10 | 2 | 2 | 2 | schematic, extracted residue path |
| settling, settling_extracted: residue error 40 ns after select | <= 10 mV (goal 4 mV) | 1.29 mV | 0.53 mV | 2.82 mV | extracted residue path |
| phase_margin: RA differential phase margin, ranges 3 and 1 | >= 60 deg | 95.68 deg | 115.15 deg | 90.87 deg | schematic |
| cm_phase_margin: RA common-mode phase margin | >= 60 deg | 71.37 deg | 74.22 deg | 71.41 deg | schematic |
| fine_offset_sigma: fine comparator offset sigma, 30 samples | <= 5 mV | 1.36 mV | 2.01 mV | 1.63 mV | schematic |
| model_dnl: worst DNL over 30 mismatch draws | <= 0.5 LSB | 0.372 LSB | 0.373 LSB | 0.482 LSB | model |
| model_inl: worst INL over 30 mismatch draws | <= 0.75 LSB | 0.327 LSB | 0.366 LSB | 0.372 LSB | model |
| model_sndr: worst SNDR, full-scale 3.0 MHz sine | >= 40 dB (goal 41 dB) | 43.51 dB | 43.47 dB | 43.17 dB | model |
| model_agreement: model against transistors on the typical ramp | <= 1 LSB | 1 LSB | - | - | model, schematic with extracted residue path |
| phase_gaps (the project's): smallest break-before-make gap | >= 0.2 ns | 0.42 ns | 0.69 ns | 0.31 ns | schematic |
| residue_error (the project's): residue against 4 (vin - tap), ranges 0, 7, 1 | <= 0.25 LSB | 0.060 LSB | 0.041 LSB | 0.077 LSB | extracted residue path |
| logic_bench: logic testbench mismatches | 0 | 0 | - | - | RTL in Icarus |
| logic_reset: unknown outputs after reset | 0 | 0 | - | - | RTL in Icarus |
| flow rows: route violations, slack at the slow and fast Liberty | 0, >= 0 ns | 0; setup 0.060 and 1.633 ns, hold 0.466 and 0.098 ns | - | - | stock OpenROAD flow |

The goals on the model's SNDR (at least 41 dB at every corner) and on the settling of the
extraction (at most 4 mV) were met. The RA's output offset has no goal in CI (below). The
extracted residue path's own configuration
passed DRC (KLayout and Magic), LVS and its settling row at every corner, and caught its planted
missing via.

Beside the rows:

- The RA's output offset over 30 fixed-seed samples (`make ra_offset`, extracted residue path,
  fifth conversion, run at 0361c9a): 0.90, 0.68 and 1.28 mV sigma at tt, ss_cold and ff_hot,
  against a goal of 7.5 mV. The first circuit
  had 27.4 mV at tt and 31.6 mV at ss_cold. The model bench's own 30 seeds, which settle from the
  nominal state, give 0.89, 0.73 and 1.17 mV at tt, ss_cold and ff_hot (run at 6aa7535). That
  bench is not in CI, to keep CI's time, so the 7.5 mV goal does not gate yet (`signoff/pending`,
  ra_offset_goal).
- The worst transition shift that the ramp's codes prove (`transition_shift_lsb`) is 0.32 LSB at
  tt, 0.28 LSB at ss_cold and 0.51 LSB at ff_hot, and 0.33 LSB at 15 MS/s, with 18, 19 and 28
  codes one off (19 at 15 MS/s), against 6, 6 and 11 in the first circuit. The codes off sit
  symmetrically at both ends of the ramp, as a gain error would. The ladders are now equal, so the
  references' drop in the bench's 20 ohm (about 0.4 % of the full scale) and the RA's gain of 3.97
  are no longer taken out by sized end segments; that this is the cause is not checked yet.
- On the extraction the model's range offsets step by 6.5 mV at tt and 8.8 mV at ff_hot at the RA
  output between ranges 3 and 4 (the model's block runs of the second revision before 6aa7535,
  under gear integration; not read again in the run at 6aa7535), where the subtractors' P plates move from the lower taps to the
  upper ones. It sets the worst DNL, 0.48 LSB at ff_hot. The schematic shows no step, so it comes
  from the layout, but where in the layout is not found yet.
- In the run at 6aa7535 the settling bench (extracted residue path) gave residue errors in ranges
  0, 7 and 1 at the fine strobe within 0.08 LSB at every corner (the residue_error row). The flash
  tap pairs at the fine comparators' release were within 0.095 LSB of their share of the
  reference, and the subtractor tap pairs at the fine strobe within 0.00011 LSB of their values
  late in AMP. The inner nodes stayed between 0.015 and 1.127 V.
- The OTA's DC gain is 65.9, 66.6 and 63.9 dB at tt, ss_cold and ff_hot (loop bench, schematic),
  and the loop's time constant 3.1, 2.3 and 3.3 ns.
- `make bootstrap` in the same run (schematic) kept the bootstrap's gate under its oxide limit at
  every corner (1.711, 1.554 and 1.851 V). Its bench gave a third harmonic at 3 MHz through the
  bus and the bus switches of -69.6, -57.9 and -83.4 dBc at tt, ss_cold and ff_hot (target
  -55 dBc), and a bus time constant of 0.48, 0.57 and 0.42 ns.
- The logic's own power from the flow (1.107 mW at tt in the same run, default activity,
  self-test gated) is not in the power row, which counts what runs as transistors.

![ramp at tt](doc/plots/ramp_tt.png)

The ramp plot and the datasheet's plots other than the layout are made by `make plots` from the
sign-off run at 4862347 of the first circuit, and have not been made again.

### Residue path, second revision

Each subtractor has one capacitor a side. In TRACK its outer plate follows the sampling bus through
a bus switch of its own and its inner plate sits at VCMI. PH1E releases the inner node (the sampling
instant), PH1 opens the bootstraps and the bus switches, and then a new phase, PH2, puts each outer
plate on its own tap of pair 4j + 2 until the end of AMP. The inner node is back at VCMI when the
subtractor is selected, so the RA's output is 4 (Vin - tap pair) whatever the inner node's
parasitic. Against the first circuit (Cs and Cr a side), the RA's noise gain falls from 11.6 to
about 7.6, the loop's time constant from about 8 ns to 2.3 to 3.3 ns (loop bench, schematic), and
the Cr tap charge that made range offsets follow the tap is gone, so both ladders are back to 32
equal segments.

The OTA's offset is stored in every reset. An auxiliary NMOS pair draws current from the OTA's
folding nodes, about an eighth of the main pair's transconductance. From the end of an output
short at the start of a conversion to the sampling instant, the summing nodes sit at VCMI, Cf's
output plates at VCM, and the RA outputs are joined to the auxiliary gates, so the loop nulls the
main pair's offset current. The auxiliary gates then hold it on 100 fF a side through AMP. The
design was reviewed before it was built (`doc/design_review.rst`, R29 and R30), and its numbers are
in `doc/design_notes.rst` ("Second revision of the residue path").

### Sine on the transistors

`make sine` converts a coherent full-scale sine of 2.96875 MHz (19 cycles in 64 samples at
10 MS/s, amplitude 600 mV less half an LSB) on the whole converter at tt, ss_cold and ff_hot,
outside CI, as four slices of 16 recorded conversions after 2 warm-up conversions each
(`benches/sine.toml`, `scripts/sine_slices.py`). It prints the SINAD of the codes, the SINAD of an
ideal 7-bit quantizer and of the model at the corner's parameters (its own block runs, no
mismatch) on the same sampled inputs, and the tracking lag of the sampling bus and of the codes.
`scripts/sine_figures.py` holds the measurement, with its tests.

| Corner | Codes | Ideal quantizer | Model | Bus lag | Code lag | Worst code error | Wall time |
|---|---|---|---|---|---|---|---|
| tt | 43.91 dB | 44.26 dB | 44.22 dB | 0.39 ns | 0.86 ns | 1 LSB | 16 minutes |
| ss_cold | 44.16 dB | 44.11 dB | 44.21 dB | 0.40 ns | 1.71 ns | 2 LSB | 17 minutes |
| ff_hot | 44.11 dB | 44.12 dB | 43.98 dB | 0.35 ns | 0.71 ns | 1 LSB | 12 minutes |

These runs (`signoff sim benches/sine.toml sine --schematic` on the work tree of d0b7c8d, gear
integration) used the residue path's schematic, because its layout was being redrawn.

`make sine` on the extracted residue path (the circuits of b18f0b0, trapezoidal integration with
`rshunt=1e12`, the three corners side by side, 2026-12-22) loses more:

| Corner | Codes | Ideal quantizer | Model | Bus lag | Code lag | Worst code error | Wall time |
|---|---|---|---|---|---|---|---|
| tt | 42.71 dB | 44.22 dB | 44.15 dB | 0.53 ns | 1.15 ns | 1 LSB | 14 minutes |
| ss_cold | 42.48 dB | 44.15 dB | 44.20 dB | 0.56 ns | 2.03 ns | 3 LSB | 14 minutes |
| ff_hot | 42.34 dB | 44.15 dB | 43.50 dB | 0.48 ns | 0.85 ns | 1 LSB | 14 minutes |

The codes sit 1.2 to 1.7 dB under the model at every corner, so the model is not within 1 dB of
the transistors on the extraction, and the transistors stay over the 41.5 dB aimed at. The loss
comes with the extraction, not with the integration method: at ss_cold the extraction under gear
integration gave 42.68 dB (3 LSB worst), and the schematic residue path under trapezoidal
integration with `rshunt` gave 44.16 dB against an ideal 44.11 dB and a model 44.01 dB, with a bus
lag of 0.38 ns against 0.56 ns on the extraction (`signoff sim benches/sine.toml sine --corner
ss_cold`, with and without `--schematic`, work tree of c9c5956). What in the layout costs it is not
found yet; the model, whose block runs use the same extraction, does not see it. The same target on the first circuit (commit 76dbada,
extracted residue path) gave 44.22, 39.81 and 43.66 dB against an ideal 44.17, 43.97 and 44.22 dB
and a model 43.88, 44.01 and 44.03 dB, with bus lags of 0.38, 0.46 and 0.31 ns and code lags of
1.21, 2.28 and 0.88 ns.

Over-range inputs of +-0.62, +-0.75 and +-0.9 V, each followed by an in-range input at a code
centre, gave all 12 codes right at tt and at ss_cold on the second revision (`make sine`'s
over-range bench, the residue path as schematic, run at d0b7c8d), as on the first circuit. On the
extraction (the same run as the table above) all 12 were right at tt; at ss_cold the in-range input
of -4.69 mV after -900 mV gave code 65 against 63, and the other 11 were right.

The first circuit lost 4.2 dB at ss_cold against the ideal quantizer, with 20 of 64 codes one off
after its 2.28 ns lag was removed (0.46 LSB rms of error that looked like noise). The second
revision with the schematic residue path does not show it: there the transistors sit within 0.4 dB
of the ideal quantizer and of the model at every corner. A constant lag of the codes (0.7 to 1.7 ns) is no error, because it only
moves the sampling instant, and it comes mostly from the inner-node switch in series with Cs (about
3.7 kohm at ss_cold, 0.87 ns of the charge's time constant). The bus itself lags by 0.35 to 0.40 ns.


### Real-number model

`model/adc_model.sv` is the converter's equations in SystemVerilog around the logic itself: the
ladders' taps, the coarse and fine comparators with their offsets and noise, and each subtractor's
residue as its gain times the input less its tap pair, plus its offset, less the part that has not
settled at the fine strobe. The bench `model` measures every parameter at its corner with block
simulations (`scripts/model_params.py`), and every sigma from 30 fixed-seed samples of the blocks'
own mismatch runs (30 ladder seeds, 10 comparator seeds of three comparators each, 30 residue path
seeds), whose counts it prints. It then converts a slow ramp and a 3.0 MHz sine in 30 fixed-seed
draws in Icarus. DNL, INL and SNDR are measured by `scripts/linearity.py`. The bench `agreement`
simulates the typical ramp's slices itself and converts the same 100 sampled inputs with the model
at its tt parameters: 1 code differs, by 1 LSB (run at 6aa7535). `make model` runs the model at tt
and leaves its code files in `build/model`, and `make budget` runs each error source alone on those
parameters.

### Self-test and logic flow

`rtl/adc_bist.sv` is a code-density self-test for the production tester: it counts the hits of
every code of a slow tester ramp and reports DNL, INL (end-point) and offset in LSB with 8
fractional bits (`doc/bist.rst`). Its clock is gated off unless `bist_enable` is high. The logic
bench runs it on the model's codes of a tt converter and of one with a missing code, and every
register agrees with `scripts/linearity.py` within one step. `flow/run.sh` takes the logic and
the self-test (`rtl/adc_digital.sv`, 4,407 cells, 117,923 um2 of core) through the kit's stock
OpenROAD flow with CLK at 40 MHz and both edges in use, and times the routed design at the kit's
slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty one corner at a time with a 5 %
derate. The logic draws 1.107 mW at tt with the self-test gated (OpenSTA, comparator outputs at
0.25 transitions a clock).

### Mismatch

`make mismatch` runs the typical ramp with the extracted residue path over five fixed mismatch
seeds (signoff's samples 1 to 5 of `benches/mismatch.toml`), two at a time, outside CI. Each slice
prints its time points, rejected time points and Newton iterations beside its time, so that a slice
that runs long is explained by counts. It ran to the end of every slice on the second revision (the
circuits of 6aa7535, trapezoidal integration without `rshunt`, 2026-12-22):

| Seed | Worst code error | Codes one off | Mean code error (offset) | Worst transition shift | Power | Longest slice |
|---|---|---|---|---|---|---|
| 1 | 1 LSB | 20 | -0.02 LSB | 0.32 LSB | 2.423 mW | 747 s |
| 2 | 1 LSB | 17 | -0.01 LSB | 0.20 LSB | 2.474 mW | 762 s |
| 3 | 1 LSB | 17 | +0.01 LSB | 0.32 LSB | 2.405 mW | 1,059 s |
| 4 | 1 LSB | 18 | 0.00 LSB | 0.32 LSB | 2.274 mW | 1,056 s |
| 5 | 1 LSB | 21 | -0.03 LSB | 0.32 LSB | 2.416 mW | 748 s |

The mean code error is the mean of code less ideal code over the 100 conversions, from the slices'
code tables. The codes one off sit at both ends of the ramp on every seed, as on the nominal ramp.
Every slice took 11,370 to 11,560 time points, 1,620 to 1,800 of them rejected, and 48,900 to 50,300
Newton iterations. Seeds 3 and 4 ran about 40 % longer with the same counts, while five start-up
runs of the converter shared the machine with them. On the first circuit (design of 4862347) seed 1
gave 1 LSB and seed 3 gave 2 LSB, with the whole transfer moved by the RA's offset.

### Drawn residue path

![residue path layout](doc/plots/residue_path_layout.png)

The residue path is drawn by one Magic script, `layout/residue_path.tcl` (`make layout`), with
every device size in one table at its top, and the picture is made from its GDS by
`layout/plot_layout.py`. It is 281.3 x 202.3 um (57,243 um2, against 105,749 um2 for the first
circuit), DRC clean in the kit's KLayout deck and in Magic's full rules, and LVS-matched. Its
extraction holds 3.51 pF of wiring capacitance. The Cs and Cf units share one MIM array with the CMFB and hold capacitors, each Cs group
split into two columns mirrored about its side's Cf. The offset store's gates have off copies
cross-connected to the other output, so that their coupling into the held auxiliary inputs cancels
(0.06 fF left, differential): without them the residue gain on the extraction was 1.3 to 2.1 %
short of the schematic's, and with them 0.27 to 0.41 %. The planted missing via
(`tests/faults/missing_via.patch`) is caught by LVS.

### Crossed corners

`make crossed` runs each block's shortest bench at seven crossings of process, supply, temperature
and passives, outside CI. `doc/crossed_corners.rst` records every figure. Every block works there.
The OTA's DC gain misses its 66 dB design target at three crossings (61.7 dB at ff, 1.62 V,
85 C). The fine comparator's offset sigma over 10 samples exceeded 5 mV at ss_cold and at sf,
1.62 V, -20 C, until its auto-zero reset switches were widened. It is now 2.54 mV at ss_cold (the
sf crossing was not rerun).

### Simulation time

In the clean-clone run at 6aa7535 the four slices of each ramp took 1,513 to 1,663 s of wall time,
with about 11,400 time points, 1,750 to 2,070 of them rejected, and 48,500 to 51,600 Newton
iterations each (15 MS/s: 10,450 points and 46,000 iterations), while about twenty ngspice runs
shared the 8 cores. The start-up runs took 1,034, 1,105 and 1,040 s at tt, ss_cold and ff_hot, and
the agreement's slices 1,011 s. `signoff run` on `signoff/adc.toml` spent 3,536 s on its rows and
463 s on its planted faults. The whole `.ci/run` took 4,226 s of wall time and 28,630 s of CPU time
(477 core-minutes), against 5,981 s and 707 core-minutes at d0b7c8d. The saving comes from
trapezoidal integration (about 30 % fewer time points than gear: 11,400 against 16,600 a slice),
`rshunt`, with which the start-up run at tt takes 4.2 Newton iterations a time point instead of 11.6
and the one at ff_hot finishes, and the Cf fault, which now reruns the settling bench instead of the
model at every corner (`doc/design_notes.rst`). The run is still over the 45 minutes and 240
core-minutes aimed at: the agreement bench starts only after the model rows, 34 minutes into the
run, and runs its own four slices of the typical ramp; the model bench took 1,927 s
of CPU at ff_hot in a run of its own. `signoff/pending` lists it (ci_time).

## Set-up on a fresh machine

The typical-corner ramp of the whole converter (four slices side by side, about 12 minutes each in `make mismatch` on the circuits of 6aa7535):

    make ramp

The tests (the logic's testbench is part of the sign-off, the measurements have pytest tests):

    make test

`.ci/run` installs what is missing, builds everything (netlists, logic and the residue path's
layout), runs `make test`, then `signoff run` on every configuration in `signoff/` side by side,
the bootstrap oxide check at every corner (`make bootstrap`), and prints the pending list and the
time of each whole-converter bench. The project needs the `signoff` command, which is installed on
this kind of machine and is the project's sign-off. Its last line alone says what is signed off:
only `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the pending
list (`signoff/pending`), which CI prints. The other tools are those of the machine: ngspice 45
with its Icarus shim (`ivlng.so`), xschem, Magic, Netgen, KLayout, Icarus Verilog and the sky130A
PDK under `$PDK_ROOT`, and Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` for the
logic's flow. `.ci/run` installs pytest and numpy.

Other make targets: `make model` (the model at tt, with its code files in `build/model`),
`make budget` (each error source alone, after `make model`), `make flow` (the logic's flow into
`build/flow`), `make bist` (the self-test against the Python measurement on example ramps) and
`make plots` (the plots from the last sign-off run, which installs matplotlib). Longer runs outside
CI: `make mismatch` (the ramp over five mismatch seeds), `make crossed` (the crossed corners), `make sine` (the sine at every corner) and `make ra_offset` (the RA's output offset, 30 samples at every corner) and
`make compare-schematics` (netgen comparison of the redrawn leaf cells with an earlier revision).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) |
| VINP, VINN | input | differential input, 1.2 Vpp full scale around VCM |
| VREFP, VREFN | input | ends of both ladders, 1.2 V and 0.6 V |
| VCM | input | 0.9 V, RA output common mode |
| IBIAS | input | 20 uA into the IP |
| CLK | input | 4 x fs (40 MHz at 10 MS/s), both edges used |
| RST_N | input | synchronous reset, active low |
| D[6:0] | output | offset binary, 0 at -600 mV |
| DVALID | output | rises with the first complete conversion after reset, before the codes are valid: discard the codes of the first 2 conversions after reset (the startup row) |

The output code is D = 16 j + F - 8, clipped to 0..127, with j the coarse ones count and F the fine
ones count. A sample taken at the falling edge of TRACK (25 ns into a conversion) appears on D at
the first falling CLK edge of the next conversion, 87.5 ns later. The logic's outputs change 300 ps
after their clock edges, the clock-to-output time of the kit's dfxtp_1 flip-flop at tt.

The self-test adds the tester's ports `bist_enable`, `capture`, `address[3:0]`, `data[15:0]` and
`done` to the digital top `adc_digital` (`doc/bist.rst`). The transistor-level benches run
`adc_logic` alone through d_cosim, so the self-test takes no part in them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics, netlisted into `build/xschem/` by `make` |
| `spice/` | the assemblies `residue_path` and `adc` |
| `layout/` | the Magic script that draws the residue path, and its picture's script |
| `rtl/` | the logic in SystemVerilog (run in ngspice through d_cosim with Icarus), the self-test and their top for the flow |
| `model/` | the real-number model of the converter and its testbench |
| `flow/` | the stock OpenROAD flow's configuration, constraints and script |
| `benches/` | ngspice testbenches, the logic's Icarus testbench, the crossed-corner and mismatch configurations |
| `scripts/` | measurements and benches' scripts (ramp, model, agreement, linearity, self-test check, flow figures, plots) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, self-test, design review table, design notes, crossed corners, plots |
| `tests/` | tests of the measurements, with their cases, and the planted faults |
