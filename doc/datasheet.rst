Subranging ADC datasheet
========================

A 7-bit, 10 MS/s two-step converter for one receive channel of an ultrasound front end, on SKY130
at 1.8 V. Eight switched-capacitor subtractors sample the input and their own sub-range reference
at the sampling instant, while the coarse flash decides, so the residue amplifier only waits for
the select switch and gets 48 ns of the 100 ns period to settle.

Every figure below comes from the schematic (transistors with junction areas and estimated wire
loads), simulated by ``signoff run signoff/adc.toml``. Nothing is drawn or extracted yet.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ramp_typical: ramp code error, 10 MS/s
     - at most 1 LSB
     - 1 LSB
     - -
     - -
   * - ramp_corners: ramp code error, 10 MS/s, every corner
     - at most 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB (void run, own data)
   * - ramp_15msps: ramp code error, 15 MS/s (stretch)
     - at most 1 LSB
     - 1 LSB
     - -
     - -
   * - power: total power at 10 MS/s
     - at most 8 mW
     - 2.344 mW
     - -
     - -
   * - startup: conversions after reset to valid codes
     - at most 10
     - 3
     - 3
     - 1 (void run, own data)
   * - settling: residue error 40 ns after select
     - at most 10 mV
     - 1.829 mV
     - 1.264 mV
     - 3.307 mV
   * - phase_margin: RA differential phase margin
     - at least 60 deg
     - 90.31 deg
     - 95.93 deg
     - 88.73 deg
   * - cm_phase_margin: RA common-mode phase margin
     - at least 60 deg
     - 76.01 deg
     - 75.72 deg
     - 75.29 deg
   * - fine_offset_sigma: fine comparator offset sigma, 30 samples
     - at most 5 mV
     - 1.339 mV
     - -
     - -
   * - logic_bench: logic testbench mismatches
     - 0
     - 0
     - -
     - -
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     - -
     - -

The ramp and start-up rows at ff_hot are void in the sign-off run, because ngspice's Icarus shim
printed "time reversal" errors of 2 to 3 ps there. The figures in their ff_hot column come from that
run's own data. The bootstrap's main switch stays under VDD at every corner (largest gate-source
voltage 1.69 V at tt, 1.54 V at ss_cold and 1.84 V at ff_hot).

.. image:: plots/ramp_tt.png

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
     - The logic registers the fine thermometer and updates D and DVALID.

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
logic's OpenROAD flow, the layout of the residue path, the digital self-test and two of the four
planted faults are not built yet.
