Subranging ADC datasheet
========================

A 7-bit, 10 MS/s two-step converter for one receive channel of an ultrasound front end, on SKY130
at 1.8 V. Eight switched-capacitor subtractors sample the input and their own sub-range reference
at the sampling instant, while the coarse flash decides, so the residue amplifier only waits for
the select switch and gets 48 ns of the 100 ns period to settle.

Every figure below comes from ``.ci/run`` on a clean clone at commit 71144cc, which ran
``signoff run`` on ``signoff/adc.toml`` and ``signoff/residue_path.toml``. The residue path is its
Magic extraction (capacitance only) in every bench that holds it, and the rest of the converter is
the schematic with junction areas and estimated wire loads.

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
     - 0.62 LSB
     - 0.64 LSB
     - 0.91 LSB
     - schematic, extracted residue path
   * - total power at 10 MS/s
     - at most 8 mW
     - 2.379 mW
     - -
     - -
     - schematic, extracted residue path
   * - conversions after reset to valid codes
     - at most 10
     - 3
     - 3
     - 2
     - schematic, extracted residue path
   * - residue error 40 ns after select
     - at most 10 mV
     - 4.78 mV
     - 4.14 mV
     - 8.05 mV
     - extracted residue path
   * - RA differential phase margin
     - at least 60 deg
     - 96.55 deg
     - 117.34 deg
     - 92.29 deg
     - schematic
   * - RA common-mode phase margin
     - at least 60 deg
     - 68.06 deg
     - 71.09 deg
     - 68.31 deg
     - schematic
   * - OTA DC gain (design target)
     - at least 66 dB
     - 66.6 dB
     - 67.4 dB
     - 64.5 dB
     - schematic
   * - fine comparator offset sigma, 30 samples
     - at most 5 mV
     - 1.34 mV
     - -
     - -
     - schematic
   * - logic testbench mismatches, unknown outputs after reset
     - 0
     - 0, 0
     - -
     - -
     - RTL in Icarus

In the same run ``make bootstrap`` kept the bootstrap's main switch under its oxide limit at every
corner (largest gate-source voltage 1.694 V at tt, 1.538 V at ss_cold and 1.840 V at ff_hot,
against the corner's supply or 1.95 V). The OTA's DC gain at ff_hot is under its 66 dB design
target, which no locked row holds. The crossed corners are in ``doc/crossed_corners.rst``, and the
mismatch ramp, which misses 1 LSB on two of three seeds, is in the README.

.. image:: plots/ramp_tt.png

Residue path layout
-------------------

The residue path is one Magic cell of 473.5 x 223.3 um, drawn by ``layout/residue_path.tcl``. It is
DRC clean (KLayout deck and Magic full rules) and LVS-matched, and its extraction holds 3.76 pF of
wiring capacitance (37 and 35 fF on the summing nodes, 86 and 84 fF on the RA outputs). The Cs, Cr
and Cf units share one MIM array with a dummy column at each end, and the OTA's input pair and
current sources are interdigitated.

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
     - AMP falls, then TRACK rises. The bus tracks the input, Cr sits on its taps, the inner nodes
       sit at VCMI, and the coarse comparators see the input.
   * - 25
     - TRACK falls. PH1E releases the inner nodes (the sampling instant), and PH1 opens the
       bootstraps and tap switches 0.7 ns later.
   * - 25.5
     - The coarse comparators are strobed.
   * - 37.5
     - The logic registers the coarse thermometer and raises AMP and one SEL. The RA reset opens,
       and 1.6 ns later the bus and Cr shorts close and the selected subtractor joins the RA.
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
     - 4 x 4 um segments of 425 ohm between VREFN and VREFP, taps for the subtractors
   * - flash_ladder
     - 32 res_high_po
     - 1
     - 4 x 16 um segments of about 1.6 kohm, taps for both flashes, so that the fine flash's kick
       stays off the subtractor taps
   * - bootstrap
     - 26 MOS, 11 MIM units
     - 2
     - nfet_01v8 main switch (8/0.15), transmission gate that starts the bus before the boost
   * - subtractor
     - 10 MOS, 16 MIM units
     - 8
     - Cs = Cr = 200 fF a side, inner nodes at VCMI in TRACK
   * - select
     - 48 MOS
     - 1
     - SEL gated by the late AMP phase
   * - ota
     - 13 MOS
     - 1
     - folded cascode, low-Vt PMOS pair, 290 uA tail
   * - cmfb
     - 16 MOS, 4 MIM
     - 1
     - switched capacitor, 50 fF sense and 100 fF refresh a side
   * - feedback
     - 8 MOS, 2 MIM
     - 1
     - Cf = 50 fF, reset of the summing nodes to VCMI and the outputs to VCM
   * - comparator
     - 26 MOS, 2 MIM, 2 res_high_po
     - 38
     - capacitive input with auto-zeroed preamplifier, StrongARM latch, inner reset on its own
       phase ahead of the tap switches
   * - bias
     - 12 MOS, 7 MIM, 4 res_high_po
     - 1
     - mirrors the 20 uA IBIAS, makes VCMI from 40 uA in a resistor
   * - clock_buffer, phase_driver
     - 4 and 106 MOS
     - 1 each
     - break-before-make phases with 1.2 ns and 1.6 ns delays, comparator resets 1.2 ns ahead of
       their tap switches

The converter holds about 1,300 MOSFETs. The logic (phases, ones counts, one-hot select,
correction and output register) is synthesisable SystemVerilog that runs in ngspice through
d_cosim and Icarus.

Open items
----------

Every row or part not met or not built is listed in ``signoff/pending``. The real-number model, the
logic's OpenROAD flow, the digital self-test and the Cf planted fault are not built yet.
