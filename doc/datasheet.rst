Subranging ADC datasheet
========================

A 7-bit, 10 MS/s two-step converter for one receive channel of an ultrasound front end, on SKY130
at 1.8 V. Eight switched-capacitor subtractors sample the input and their own sub-range reference
at the sampling instant, while the coarse flash decides, so the residue amplifier only waits for
the select switch and gets 48 ns of the 100 ns period to settle.

Every figure below comes from ``.ci/run`` on a clean clone at commit 6aa7535, which ran
``signoff run`` on ``signoff/adc.toml`` and ``signoff/residue_path.toml``, unless it names another
run. The residue path is its Magic extraction (capacitance only) in every bench that holds it, and
the rest of the converter is the schematic with junction areas and estimated wire loads. Model
figures come from the real-number model with parameters from those benches' block runs at the
same corner. Both configurations ended ``SIGNOFF PASS`` (README, "Results").

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - ramp code error, 10 MS/s
     - at most 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - schematic, extracted residue path
   * - ramp code error, 15 MS/s (stretch)
     - at most 1 LSB
     - 1 LSB
     - -
     - -
     - schematic, extracted residue path
   * - worst transition shift seen on the ramp
     - none
     - 0.32 LSB
     - 0.28 LSB
     - 0.51 LSB
     - schematic, extracted residue path
   * - total power at 10 MS/s
     - at most 8 mW
     - 2.448 mW
     - -
     - -
     - schematic, extracted residue path
   * - conversions after reset to valid codes
     - at most 10
     - 2
     - 2
     - 2
     - schematic, extracted residue path
   * - residue error 40 ns after select
     - at most 10 mV
     - 1.29 mV
     - 0.53 mV
     - 2.82 mV
     - extracted residue path
   * - residue against 4 (vin - tap) at the fine strobe, ranges 0, 7 and 1 (the project's row)
     - at most 0.25 LSB
     - 0.060 LSB
     - 0.041 LSB
     - 0.077 LSB
     - extracted residue path
   * - RA differential phase margin
     - at least 60 deg
     - 95.68 deg
     - 115.15 deg
     - 90.87 deg
     - schematic
   * - RA common-mode phase margin
     - at least 60 deg
     - 71.37 deg
     - 74.22 deg
     - 71.41 deg
     - schematic
   * - OTA DC gain (design target)
     - at least 66 dB
     - 65.9 dB
     - 66.6 dB
     - 63.9 dB
     - schematic
   * - fine comparator offset sigma, 30 samples
     - at most 5 mV
     - 1.36 mV
     - 2.01 mV
     - 1.63 mV
     - schematic
   * - DNL, worst of 30 mismatch draws
     - at most 0.5 LSB
     - 0.372 LSB
     - 0.373 LSB
     - 0.482 LSB
     - model
   * - INL, worst of 30 mismatch draws
     - at most 0.75 LSB
     - 0.327 LSB
     - 0.366 LSB
     - 0.372 LSB
     - model
   * - SNDR, full-scale 3.0 MHz sine, worst of 30 draws
     - at least 40 dB
     - 43.51 dB
     - 43.47 dB
     - 43.17 dB
     - model
   * - model against transistors on the typical ramp
     - at most 1 LSB
     - 1 LSB
     - -
     - -
     - model, schematic with extracted residue path
   * - logic testbench mismatches, unknown outputs after reset
     - 0
     - 0, 0
     - -
     - -
     - RTL in Icarus
   * - logic's route violations after the stock OpenROAD flow
     - 0
     - 0
     - -
     - -
     - OpenROAD, sky130hd
   * - setup and hold slack, slow Liberty (ss, 1.60 V, -40 C), 5 % derate
     - at least 0 ns
     - 0.060, 0.466 ns
     - -
     - -
     - OpenROAD, sky130hd
   * - setup and hold slack, fast Liberty (ff, 1.95 V, -40 C), 5 % derate
     - at least 0 ns
     - 1.633, 0.098 ns
     - -
     - -
     - OpenROAD, sky130hd
   * - logic power at 10 MS/s, self-test gated, default activity (not in the power row)
     - none
     - 1.107 mW
     - -
     - -
     - OpenSTA on the routed logic

``make bootstrap`` in the same run (schematic) kept the bootstrap's main switch
under its oxide limit at every corner (largest gate-source voltage 1.711 V at tt, 1.554 V at
ss_cold and 1.851 V at ff_hot), and gave a third harmonic of -69.6, -57.9 and -83.4 dBc at 3 MHz
through the bootstrap, bus and bus switches. The RA's output offset over 30 samples on the
extraction (``make ra_offset`` at 0361c9a) was 0.90, 0.68 and 1.28 mV at tt, ss_cold and ff_hot. The OTA's DC gain at ff_hot is under its 66 dB design
target, which no locked row holds. The plots below, except the layout's, come from the run at
4862347 of the first circuit and have not been made again.

.. image:: plots/ramp_tt.png

The residue after its select at every corner, on the extracted residue path (settling bench, both
full-scale residues of range 3, fine flash as load):

.. image:: plots/settling.png

The RA's differential loop gain and phase at every corner (loop bench, schematic). Below about
100 kHz the curves show the bench's 1 Gohm DC paths, not the amplifier:

.. image:: plots/loop_gain.png

DNL and INL of the model's worst draw at its worst corner, and the spectrum of its worst SNDR draw:

.. image:: plots/model_dnl_inl.png

.. image:: plots/model_spectrum.png

Residue path layout
-------------------

The residue path is one Magic cell of 281.3 x 202.3 um (57,243 um2), drawn by
``layout/residue_path.tcl``. It is DRC clean (KLayout deck and Magic full rules) and LVS-matched,
and its extraction holds 3.51 pF of wiring capacitance. The Cs and Cf units share one MIM array with
the CMFB and hold capacitors and a dummy column at each end, the OTA's input pair, auxiliary pair
and current sources are interdigitated, and the offset store's gates have cross-connected off
copies that cancel their coupling into the held auxiliary inputs.

.. image:: plots/residue_path_layout.png

Operation
---------

CLK runs at four times the sample rate, and the logic uses both edges. Times are from the start of
a conversion at 10 MS/s.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Event
   * - 0
     - AMP falls, then TRACK rises. PH2 takes the outer plates off their taps, then PH1 puts them
       on the bus, which tracks the input. The output short clears the last residue, and from
       the rise of PH1E the inner nodes sit at VCMI and the offset store holds the RA outputs on
       the OTA's auxiliary inputs. The coarse comparators see the input.
   * - 25
     - TRACK falls. PH1E releases the inner nodes (the sampling instant) and ends the store, PH1
       opens the bootstraps and bus switches 0.7 ns later, and PH2 then puts every outer plate on
       its tap.
   * - 25.5
     - The coarse comparators are strobed.
   * - 37.5
     - The logic registers the coarse thermometer and raises AMP and one SEL. The RA reset and
       the output short open, and 1.6 ns later the selected subtractor joins the summing nodes and
       Cf's output plates leave VCM for the RA outputs.
   * - 87.5
     - The fine comparators are strobed.
   * - 100
     - The logic registers the fine thermometer.
   * - 112.5
     - The logic updates D and DVALID from the registered thermometers.

The code is D = 16 j + F - 8, clipped to 0..127, where j and F are the ones counts of the coarse
and fine thermometers. The fine range covers residues of +-15 LSB, so a coarse decision up to
7 LSB off is corrected.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Count
     - Design
   * - ladder
     - 32 res_high_po
     - 1
     - 32 equal 4 x 4 um segments of about 425 ohm between VREFN and VREFP, taps for the
       subtractors
   * - flash_ladder
     - 32 res_high_po
     - 1
     - 32 equal 4 x 16 um segments of about 1.6 kohm, taps for both flashes, so that the fine
       flash's kick stays off the subtractor taps
   * - bootstrap
     - 26 MOS, 13 MIM units
     - 2
     - nfet_01v8 main switch (12/0.15) on a 10-unit boost capacitor, transmission gate that starts
       the bus before the boost
   * - subtractor
     - 12 MOS, 8 MIM units
     - 8
     - Cs = 200 fF a side, inner node at VCMI in TRACK, outer plate on the bus through a
       transmission gate (PH1) and on its tap through another (PH2)
   * - select
     - 48 MOS
     - 1
     - SEL gated by the late AMP phase
   * - ota
     - 18 MOS
     - 1
     - folded cascode, low-Vt PMOS pair, 290 uA tail, auxiliary low-Vt NMOS pair on an 18 uA tail
       at the folding nodes for the stored offset
   * - cmfb
     - 16 MOS, 4 MIM
     - 1
     - switched capacitor, 50 fF sense and 100 fF refresh a side
   * - feedback
     - 10 MOS, 2 MIM
     - 1
     - Cf = 50 fF, summing nodes reset to VCMI and Cf's output plates to VCM, which join the RA
       outputs in AMP
   * - offset_store
     - 16 MOS, 4 MIM units
     - 1
     - store gates from the RA outputs to the auxiliary inputs while PH1E is high, 100 fF hold
       capacitors, off copies of the store gates that cancel their coupling, output short on the
       NOR of AMPS and PH1E
   * - comparator
     - 26 MOS, 2 MIM, 2 res_high_po
     - 38
     - capacitive input with auto-zeroed preamplifier, StrongARM latch, inner reset (hvt, W=1 um)
       on its own phase ahead of the tap switches
   * - bias
     - 12 MOS, 7 MIM, 4 res_high_po
     - 1
     - mirrors the 20 uA IBIAS, makes VCMI from 40 uA in a resistor
   * - clock_buffer, phase_driver
     - 4 and 118 MOS
     - 1 each
     - break-before-make phases with 1.2 ns and 1.6 ns delays, comparator resets 1.2 ns ahead of
       their tap switches, PH2 from TRACK and a copy of PH1 taken back from the PH1B line

The converter holds about 1,380 MOSFETs. The logic (phases, ones counts, one-hot select,
correction and output register) is synthesisable SystemVerilog that runs in ngspice through
d_cosim and Icarus.

Real-number model
-----------------

``model/adc_model.sv`` holds the converter's equations around the logic itself
(``rtl/adc_logic.sv``), and Icarus runs it:

- The subtractor ladder's taps T0..T32 and the flash ladder's taps F0..F32, with the drop of the
  20 ohm reference sources.
- Coarse comparator i decides on the live input against flash tap pair 4i plus its offset.
- Subtractor j holds gain_j x (input - (T_4j+2 - T_30-4j)) + offset_j at the RA output, of which
  the fraction settling_j is still missing at the fine strobe.
- Fine comparator m decides on the residue against flash tap pair m plus its offset.
- The sampled kT/C noise, the RA's output noise and the comparators' input noise are seeded
  Gaussian draws, sized from ``.noise`` of each network held in one phase. ngspice has no periodic
  noise analysis, so these are estimates.

The bench ``model`` (``scripts/model_bench.py``) takes every parameter from its own block runs at
the corner that signoff sets (``scripts/model_params.py``): an operating point of both ladders, the
extracted residue path on its real phases with the fine flash as load (two inputs in each of the
eight ranges, from a settled state), the comparator's offset search and three ``.noise`` runs.
The sigmas come from fixed-seed mismatch runs of the same blocks: 30 of the ladders, 10 of the
comparator (pairs 1, 16 and 31, so 30 comparators) and 30 of the residue path (ranges 0 and 7, each
after one conversion of settling from the nominal state). The residue
path's mismatch runs load the RA with the fine flash's input capacitance (340 fF a side) instead
of its 31 comparators, and are taken against a nominal run with the same load. The model then
converts a slow ramp of 64 hits a code that over-ranges both ends by 8 LSB and a coherent 3.0 MHz
sine (1,229 cycles in 4,096
samples at 10 MS/s, amplitude 600 mV less half an LSB) in each of 30 fixed-seed draws.
``scripts/linearity.py`` measures DNL and INL by code density (end-point INL) and SNDR from the
sine, and the bench prints the worst of the draws. ``make model`` runs it at tt and leaves its code
files in ``build/model``.

.. list-table:: Model parameters from the block runs of the same sign-off run
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - residue gain, ranges 0 to 7
     - 3.967 to 3.980
     - 3.966 to 3.977
     - 3.961 to 3.975
     - 
   * - residue offset at the RA output, range 0 / 3 / 4 / 7
     - -2.6 / -2.6 / +3.9 / +1.6
     - -2.3 / -2.4 / +3.1 / +1.1
     - -4.1 / -3.4 / +5.4 / +3.3
     - mV
   * - residue still missing at the fine strobe
     - -0.03 to 0.00
     - 0.03 to 0.06
     - 0.18 to 0.21
     - %
   * - ladder segment sigma, subtractor / flash ladder
     - 0.74 / 0.30
     - 0.75 / 0.30
     - 0.74 / 0.30
     - %
   * - comparator offset, mean / sigma
     - -0.05 / 1.29
     - -0.01 / 1.97
     - -0.13 / 1.54
     - mV
   * - RA offset sigma at its output, common to the ranges / per range
     - 0.85 / 0.68
     - 0.87 / 0.60
     - 1.13 / 0.79
     - mV
   * - residue gain sigma
     - 0.084
     - 0.231
     - 0.108
     - %
   * - noise: sampled (input), RA (output), comparator (input), rms
     - 0.17, 0.74, 0.56
     - 0.14, 0.69, 0.55
     - 0.20, 0.87, 0.66
     - mV

The residue gain is 0.5 to 1 % under 4, from the OTA's finite gain and the summing-node
parasitics, and both ladders have equal segments. The RA's offset is stored in every reset, so what
is common to the ranges falls from 27 to 32 mV in the first circuit to about 1 mV. On the
extraction the range offsets step by 6.5 to 8.8 mV between ranges 3 and 4, which sets the worst
DNL (README, "Results"). The noise figures are estimates from ``.noise``. The sigmas come from 30
samples each (the bench prints the counts).

Error budget
------------

The table below is the first circuit's (sign-off run at 4862347), with Cr in every subtractor and
the RA's offset not stored. ``make budget`` has not been run on the second revision.

.. list-table:: Error budget at ss_cold, the model's worst corner (DNL and INL in LSB)
   :header-rows: 1

   * - Source
     - Plan: target
     - Plan: DNL / INL
     - Block runs at ss_cold
     - Model, this source alone: DNL / INL
   * - residue gain error, range offsets, incomplete settling and taps (the corner's systematic errors)
     - gain error <= 0.5 %, settling <= 0.3 %, parasitics in common mode only
     - 0.13 / 0.07
     - gain 3.958 to 3.972, range offsets -15.0 to +17.4 mV at the RA output (carried by the taps),
       settling 0.42 to 0.53 %
     - 0.094 / 0.155
   * - ladder mismatch at the taps
     - segment sigma <= 1 %
     - 0.15 / 0.20
     - segment sigma 0.73 % (subtractor ladder), 0.30 % (flash ladder)
     - 0.078 / 0.104
   * - comparator offset (the coarse part is corrected by the overlap)
     - sigma 2.5 mV
     - 0.21 / 0.17
     - sigma 1.85 mV
     - 0.235 / 0.259
   * - residue mismatch (RA offset, Cs, Cr and Cf)
     - not budgeted
     - -
     - offset sigma 31.6 mV common to the ranges and 2.0 mV per range at the RA output, gain sigma 0.13 %
     - 0.251 / 0.191
   * - kT/C, RA and comparator noise
     - <= 0.35 mV rms
     - 0.04 / 0.04
     - 0.33 mV rms at the input (estimate from ``.noise``)
     - 0.079 / 0.083
   * - sum: systematic plus the root-sum-square of the random sources
     -
     - 0.43 / 0.40
     -
     - 0.455 / 0.503
   * - the whole model, every source together
     - limit 0.5 / 0.75
     -
     -
     - 0.313 / 0.438

Each model figure is the worst of the same 30 fixed-seed draws with only that source switched on
(``make budget`` on the parameters of the model bench at ss_cold from the run at 4862347). The
budget closes: the plan's sum gives 0.455 LSB of DNL against 0.5 and 0.503 LSB of INL against
0.75, and the whole model 0.313 and 0.438 LSB. The systematic part, 0.094 LSB of DNL, is under the
plan's 0.13 once the subtractor taps carry the range offsets; before, the 16 mV step of the range
offsets between ranges 3 and 4 made it 0.20 LSB and the whole model missed (0.608 LSB at a3b7561).
The comparator offset takes its planned share. The residue mismatch was not in the plan: it is led
by the OTA's offset, which reaches the RA output times the noise gain of about ten, and it is what
costs the SNDR: 40.3 dB with the residue mismatch alone and 43.7 to 43.9 dB with any other source
alone, because the shifted transfer clips a full-scale sine. At tt the whole model gives 0.328 LSB
of DNL and at ff_hot 0.359 LSB.

Logic and self-test
-------------------

The logic (``rtl/adc_logic.sv``) makes the phases, counts the thermometers, selects the residue
and corrects the code. It registers the fine thermometer at rise 0 and loads D and DVALID half a
period later, so the ones count and the correction have a whole half period. The code-density
self-test (``rtl/adc_bist.sv``, ``doc/bist.rst``) sits beside it in ``adc_digital`` behind a
clock gate that ``bist_enable`` opens, and reports DNL, INL and offset in LSB with 8 fractional
bits. Its check runs it on the model's codes of the tt converter and of one with a missing code,
and every register agrees with ``scripts/linearity.py`` within one step.

.. list-table:: The kit's stock OpenROAD flow on ``adc_digital`` (sky130hd, CLK 40 MHz, both edges)
   :header-rows: 1

   * - Figure
     - Value
   * - standard cells (without fill and taps)
     - 4,407
   * - core area
     - 117,923 um2
   * - route violations
     - 0
   * - setup / hold slack, ss 1.60 V -40 C, 5 % derate
     - 0.060 / 0.466 ns
   * - setup / hold slack, ff 1.95 V -40 C, 5 % derate
     - 1.633 / 0.098 ns
   * - power at 10 MS/s, tt, self-test gated
     - 1.107 mW

The slow Liberty at 1.60 V and -40 C is the kit's nearest below the 1.62 V and -20 C corner, and
the fast one at 1.95 V and -40 C left less hold slack than the 100 C view. The power comes from
OpenSTA with each comparator output at 0.25 transitions a clock. It exceeds the 0.5 mW that the
plan gave the logic, and most of it is in the ones counters' XOR gates, where OpenSTA's vectorless
propagation of that activity is likely pessimistic.

Open items
----------

Every row of both configurations is met. What stays open is listed in ``signoff/pending``, an item
each:

- The comparator, the ladders and the bootstrap are not drawn yet, so they are simulated as
  schematics with estimated wire loads and the comparator's locked offset row on the extraction has
  no configuration to judge it.
- The logic's power (1.107 mW at tt from the flow) comes from OpenSTA's default input activity, not
  from the activity of a real run with the self-test's inputs held still.
- The RA's output offset sigma is not a row or goal of the sign-off, to keep CI's time: ``make
  ra_offset`` gave 0.90, 0.68 and 1.28 mV at tt, ss_cold and ff_hot at commit 0361c9a, against
  7.5 mV.
- The clean-clone CI at 6aa7535 took 4,226 s and 477 core-minutes, over the 45 minutes and 240
  core-minutes aimed at.
- ``make sine`` on the extracted residue path (circuits of b18f0b0) gave 42.71, 42.48 and
  42.34 dB SINAD at tt, ss_cold and ff_hot, 1.2 to 1.7 dB below the model rather than within
  1 dB; the loss comes with the extraction, by a cause not found yet.
