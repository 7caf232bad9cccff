# Subranging ADC: 7-bit, 10 MS/s, SKY130

Hard IP for one receive channel of an ultrasound front end: a 7-bit, 10 MS/s two-step (subranging)
converter on SKY130 at 1.8 V, with a 1.2 Vpp differential full scale. Subtraction runs in parallel
with the coarse comparison. Eight switched-capacitor subtractors sample the input and their own
sub-range reference at the same instant as the coarse flash is strobed, so every residue already
exists as charge when the coarse code is known. The coarse code only selects one of them into the
residue amplifier, which then has 48 ns of the 100 ns period to settle. The residue path (the
subtractor bank, select drivers, bus short, OTA, CMFB and feedback) is drawn in Magic, and every
bench that holds it simulates its extraction.

```
VINP/VINN -+-> 7 coarse comparators (flash taps 4, 8 .. 28) -- THC[6:0] --> logic -- SEL[7:0] --+
           |                                                                                   |
           +-> 2 bootstrapped switches -> sampling bus -> 8 subtractors (ladder taps 2, 6 .. 30) <+
                                                             | the selected one
                                                             v
                                          RA: OTA, Cf, reset, SC CMFB -- RESP/RESN
                                                             v
                                  31 fine comparators (flash taps 1 .. 31) -- THF[30:0] --> logic --> D[6:0], DVALID
VREFP/VREFN -> ladder (subtractor taps) and flash_ladder (comparator taps)
CLK (4 x fs) -> clock buffer -> logic -> phase driver        IBIAS -> bias -> OTA, CMFB, comparators
```

## Results

The figures come from `.ci/run` on a clean clone of this repository at commit 4862347 (ngspice 45,
gear integration, 2026-12-21), which ran `signoff run` on `signoff/adc.toml` and
`signoff/residue_path.toml` on 8 cores and was green: `SIGNOFF PASS` for the converter, with every
row met and all three planted faults caught, and `SIGNOFF PASS` for the residue path. The figures of
the final run, at 79c7b27, which runs the flow on every core, are the same, and it took 38 minutes.
The residue path is simulated as its Magic extraction (capacitance only) in every bench that holds
it: ramp, ramp15, startup, settling, model and agreement. The rest of the converter is the schematic
with junction areas and estimated wire loads, and the loop bench holds the residue amplifier's
schematic cells. The model rows come from the real-number model with parameters from block runs at
the same corner, and the logic and flow rows from the RTL in Icarus and the kit's stock OpenROAD
flow.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| ramp_typical, ramp_corners: ramp code error, 10 MS/s | <= 1 LSB | 1 LSB | 1 LSB | 1 LSB | schematic, extracted residue path |
| ramp_15msps: ramp code error, 15 MS/s (stretch) | <= 1 LSB | 1 LSB | - | - | schematic, extracted residue path |
| power: total power at 10 MS/s | <= 8 mW | 2.380 mW | - | - | schematic, extracted residue path |
| startup: conversions after reset to valid codes | <= 10 | 2 | 2 | 2 | schematic, extracted residue path |
| settling, settling_extracted: residue error 40 ns after select | <= 10 mV | 4.90 mV | 4.24 mV | 8.29 mV | extracted residue path |
| phase_margin: RA differential phase margin | >= 60 deg | 96.50 deg | 117.07 deg | 92.27 deg | schematic |
| cm_phase_margin: RA common-mode phase margin | >= 60 deg | 68.64 deg | 71.82 deg | 68.82 deg | schematic |
| fine_offset_sigma: fine comparator offset sigma, 30 samples | <= 5 mV | 1.36 mV | - | - | schematic |
| model_dnl: worst DNL over 30 mismatch draws | <= 0.5 LSB | 0.328 LSB | 0.313 LSB | 0.359 LSB | model |
| model_inl: worst INL over 30 mismatch draws | <= 0.75 LSB | 0.319 LSB | 0.438 LSB | 0.328 LSB | model |
| model_sndr: worst SNDR, full-scale 3.0 MHz sine | >= 40 dB | 41.31 dB | 40.14 dB | 41.01 dB | model |
| model_agreement: model against transistors on the typical ramp | <= 1 LSB | 1 LSB | - | - | model, schematic with extracted residue path |
| logic_bench: logic testbench mismatches | 0 | 0 | - | - | RTL in Icarus |
| logic_reset: unknown outputs after reset | 0 | 0 | - | - | RTL in Icarus |
| flow_violations: violations after routing | 0 | 0 | - | - | stock OpenROAD flow |
| flow_setup_slow, flow_hold_slow: slack at ss 1.60 V -40 C, 5 % derate | >= 0 ns | 0.060, 0.466 ns | - | - | stock OpenROAD flow |
| flow_setup_fast, flow_hold_fast: slack at ff 1.95 V -40 C, 5 % derate | >= 0 ns | 1.633, 0.098 ns | - | - | stock OpenROAD flow |

Every row is met. The thinnest margin is the SNDR at ss_cold, 0.14 dB: its worst draw carries
-1.77 LSB of converter offset from the RA's own offset, and the full-scale sine clips (an ideal
quantizer with that offset gives 40.55 dB). The datasheet's error budget shows where the margin
goes. `signoff/pending` holds one item beside the rows: the typical ramp over three mismatch
seeds (`make mismatch`), which the same offset moves.

Beside the rows:

- The worst transition shift that the ramp's codes prove (`transition_shift_lsb`; ramp bench,
  schematic with the extracted residue path) is 0.10 LSB at tt, 0.085 LSB at ss_cold and 0.21 LSB at
  ff_hot, and 0.32 LSB at 15 MS/s. 6 of the 100 tt codes are one code off (6 at ss_cold, 11 at
  ff_hot, 18 at 15 MS/s). Before the subtractor taps were placed against the residue offsets (the
  sign-off at a3b7561) the shifts were 0.21, 0.33 and 0.50 LSB with 15, 27 and 21 codes off, and
  before the ladders' end segments were sized apart (commit 71144cc) 0.62, 0.64 and 0.91 LSB with 37
  tt codes off.
- The extracted residue path carries a residue error of -0.40 and +0.50 LSB in ranges 0 and 7 at
  tt in the settling bench, against the ideal taps. The model's block runs show the same pattern
  in every range: offsets that grow with the tap pair and step where the Cr plates swap taps. The
  subtractor ladder places its taps against them (`doc/design_notes.rst`, "Model and error
  budget").
- The OTA's DC gain is 66.6, 67.4 and 64.5 dB at tt, ss_cold and ff_hot (loop bench, schematic;
  design target 66 dB).
- The bootstrap's largest gate-source voltage stays under its oxide limit at every corner (`make
  bootstrap` in the same CI run, schematic): 1.694 V at tt against 1.80 V, 1.538 V against 1.62 V at
  ss_cold, and 1.840 V against 1.95 V at ff_hot.
- The logic's own power from the flow (1.107 mW at tt, OpenSTA on the routed logic, self-test gated)
  is not in the power row, which counts what runs as transistors. Together they make 3.49 mW.

![ramp at tt](doc/plots/ramp_tt.png)

The plots here and in the datasheet are made by `make plots` from the run at 4862347
(`scripts/plot_ramp.py` and `scripts/plot_datasheet.py` on `build/signoff/adc/spec`).

### Real-number model

`model/adc_model.sv` is the converter's equations in SystemVerilog around the logic itself: the
ladders' taps, the coarse and fine comparators with their offsets and noise, and each subtractor's
residue as its gain times the input less its tap pair, plus its offset, less the part that has not
settled at the fine strobe. The bench `model` measures every parameter at its corner with block
simulations (`scripts/model_params.py`), and the sigmas with the blocks' own fixed-seed mismatch
runs, then converts a slow ramp and a 3.0 MHz sine in 30 fixed-seed draws in Icarus. DNL, INL and
SNDR are measured by `scripts/linearity.py`. The bench `agreement` takes the typical ramp's slices
(read from the ramp bench when it ran the same decks in the same run, else simulated) and converts
the same 100 sampled inputs with the model at its tt parameters: 6 codes differ, each by 1 LSB. `make model` runs the model at tt and leaves its code files in `build/model`, and
`make budget` runs each error source alone on those parameters.

![model DNL and INL](doc/plots/model_dnl_inl.png)

The worst DNL of all corners and draws is -0.36 LSB at code 112, the boundary of ranges 6 and 7 at
ff_hot, where a fine comparator offset and the range offsets of one draw add. The step of the
residue offsets between ranges 3 and 4 (16 mV at the RA output at ss_cold), which set the worst
DNL before, is taken out by the subtractor ladder's taps. The SNDR's margin goes to the RA's own
offset, common to every range (31.6 mV sigma at its output at ss_cold, 0.84 LSB at the input),
which shifts the whole transfer so that the full-scale sine clips in the worse draws.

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

`make mismatch` runs the typical ramp with the extracted residue path over three fixed mismatch
seeds (signoff's samples 1, 2 and 3 of `benches/mismatch.toml`), outside CI:

| Seed | Worst code error | Codes off (of 100) | Worst transition shift |
|---|---|---|---|
| 1 | 1 LSB | 39 | 0.62 LSB |
| 2 | **2 LSB** | 87 | 1.74 LSB |
| 3 | **2 LSB** | 82 | 1.62 LSB |

Two of the three seeds miss the 1 LSB of the ramp row (`make mismatch` at commit 4a6b9b2). In
both, almost every code reads one above the ideal and the upper half two above, which is an offset
of close to +1 LSB on top of the gain error of the nominal run. The model's block runs later put
the RA's offset at 27.5 mV sigma at its output at tt, common to every range, which is 0.73 LSB of
converter offset and accounts for it. The mismatch ramp has not been rerun since the ladders and
the comparator changed. The specification's ramp rows are held without mismatch, so CI does not
see this, and `signoff/pending` lists it.

### Drawn residue path

![residue path layout](doc/plots/residue_path_layout.png)

The residue path is drawn by one Magic script, `layout/residue_path.tcl` (`make layout`), and the
picture is made from its GDS by `layout/plot_layout.py`. It is 473.5 x 223.3 um (105,749 um2), DRC
clean in the kit's KLayout deck and in Magic's full rules, and LVS-matched. Its extraction holds
3.76 pF of wiring capacitance, of which 37 and 35 fF sit on the summing nodes and 86 and 84 fF
on the RA outputs. The Cs, Cr and Cf units share one MIM array, with each Cs or Cr group split into
two columns mirrored about its side's Cf and a dummy column at each end. The OTA's input pair is
interdigitated ABBAABBA and its current sources alternate finger by finger. The planted missing
via (`tests/faults/missing_via.patch`) is caught by LVS.

### Crossed corners

`make crossed` runs each block's shortest bench at seven crossings of process, supply, temperature
and passives, outside CI. `doc/crossed_corners.rst` records every figure. Every block works there.
The OTA's DC gain misses its 66 dB design target at three crossings (61.7 dB at ff, 1.62 V,
85 C). The fine comparator's offset sigma over 10 samples exceeded 5 mV at ss_cold and at sf,
1.62 V, -20 C, until its auto-zero reset switches were widened. It is now 2.54 mV at ss_cold (the
sf crossing was not rerun).

### Simulation time

A ramp conversion takes about 600 time points of 4.1 Newton iterations each, three quarters of the
time in the device equations. Each ramp slice holds 25 recorded conversions after 2 warm-up
conversions. In the final run, at 79c7b27, with the machine shared by every bench, each long bench
took this much wall time (ngspice's own count, or the bench's):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ramp (longest of 4 slices) | 1,315 s | 1,288 s | 1,268 s |
| ramp15 (longest of 4 slices) | 1,309 s | - | - |
| startup (one run) | 867 s | 843 s | 1,156 s |
| agreement (its block runs; the slices read from the ramp bench) | 341 s | - | - |
| model (block runs and 30 draws) | 403 s | 406 s | 397 s |
| flow (stock OpenROAD flow on 8 threads and three timing sessions) | 566 s | - | - |

The whole of `.ci/run` took 2,258 s (38 minutes): 32 minutes of rows, then 4 minutes of planted
faults. signoff starts the benches in the order of the rows, seven at a time for the converter, so
the whole-converter runs share the first 22 minutes, and the model, agreement and flow, whose rows
come last, start after them. The run at 4862347 had the same figures and took 3,409 s, 21 minutes
of it in the flow on one thread: signoff sets OMP_NUM_THREADS=1, which `nproc` follows, so
`flow/run.sh` now asks `getconf` for the cores. The sign-off at a3b7561 took 3,303 s. Since then
the agreement bench reads the ramp bench's typical slices instead of simulating them again, the
model's residue mismatch runs load the RA with the fine flash's input capacitance, and the model's
runs take the cores left idle, which brought the planted faults from 503 to 258 s.
## Set-up on a fresh machine

The typical-corner ramp of the whole converter (four slices of about 15 minutes of one core each):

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
CI: `make mismatch` (the ramp over three mismatch seeds), `make crossed` (the crossed corners) and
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
| DVALID | output | high from the first complete conversion after reset |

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
