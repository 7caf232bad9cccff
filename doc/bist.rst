Digital self-test
=================

The self-test (``rtl/adc_bist.sv``) measures the converter's DNL, INL and offset in the code
domain, for the production tester. It is a code-density test of a slow ramp that the tester applies
to the input. The self-test counts the hits of every code while the ramp runs, finds the worst codes
once the ramp has ended, and holds the results in registers that the tester reads one at a time.
It sits beside ``adc_logic`` in ``adc_digital`` (``rtl/adc_digital.sv``) and runs on the same CLK
through a clock gate, which stops it whenever ``bist_enable`` is low.

Measurement
-----------

The definitions are those of ``histogram_linearity`` in ``scripts/linearity.py``, and
``scripts/bist_check.py`` compares the two. With h_k the hits of code k and S the hits of codes 1
to 126:

- The end codes collect the over-range and are left out of the mean, which is S / 126.
- DNL_k = h_k / (S / 126) - 1 for codes 1 to 126.
- INL at the transition into code k is the sum of DNL_1 to DNL_k-1, for k = 1 to 127. It is zero at
  both end transitions, so it is an end-point fit.
- Offset = (h_127 - h_0) / (2 S / 126) in LSB, positive when the codes read high. This holds only
  for a ramp that is symmetric about the ideal mid-scale (the transition into code 64, at 0 V
  differential) and over-ranges both ends by the same amount.
- Where several codes share the worst value, the lowest code is reported.

A sine input would need the arcsine correction of the code density, which the self-test does not
make, so only a ramp gives correct results.

Test sequence
-------------

1. Reset the converter (RST_N low) as in normal operation.
2. Raise ``bist_enable`` and keep it high until the last register has been read. The self-test's
   clock starts 4 CLK cycles later.
3. Raise ``capture`` and run the ramp. It should give about 64 hits a code (16 at least) and
   over-range both ends by a few LSB. The histogram is cleared when ``capture`` rises.
4. Lower ``capture`` when the ramp has ended. ``done`` rises at most 2,500 CLK cycles later
   (63 us at 40 MHz).
5. For each register, set ``address`` and read ``data`` at least 48 CLK cycles later.

``bist_enable``, ``capture`` and ``address`` are asynchronous to CLK. A new rise of ``capture`` at
any time restarts the test. When ``bist_enable`` falls, the self-test stops where it is and
``data`` and ``done`` hold their values.

Ports
-----

``adc_digital`` has the ports of ``adc_logic`` and the tester interface below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - bist_enable
     - in
     - high for the whole test, low in normal operation
   * - capture
     - in
     - high while the tester's ramp runs
   * - address[3:0]
     - in
     - result register to read
   * - data[15:0]
     - out
     - content of the addressed register
   * - done
     - out
     - high from the end of the evaluation until ``capture`` rises again, low after reset

Registers
---------

Results in LSB are signed two's complement with 8 fractional bits (value = register / 256), so one
step is 1/256 LSB and the range is -128 to +127.996 LSB. A result at 0x7fff or 0x8000 has reached
the limit of the format. Codes, transitions and counts are unsigned integers. Registers 1 to 10 read
zero until an evaluation has finished.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Format
   * - 0
     - status
     - bits, see below
   * - 1
     - worst positive DNL
     - signed, 8 fractional bits, LSB
   * - 2
     - code of the worst positive DNL
     - 1 to 126
   * - 3
     - worst negative DNL
     - signed, 8 fractional bits, LSB
   * - 4
     - code of the worst negative DNL
     - 1 to 126
   * - 5
     - worst positive INL
     - signed, 8 fractional bits, LSB
   * - 6
     - transition of the worst positive INL
     - 1 to 127, the transition into that code
   * - 7
     - worst negative INL
     - signed, 8 fractional bits, LSB
   * - 8
     - transition of the worst negative INL
     - 1 to 127, the transition into that code
   * - 9
     - offset
     - signed, 8 fractional bits, LSB
   * - 10
     - missing codes among codes 1 to 126
     - count
   * - 11
     - total hits, every code captured
     - count, stops at 65535
   * - 12
     - hits of codes 1 to 126 (S)
     - count
   * - 13 to 15
     - none
     - reads zero

.. list-table:: Status register
   :header-rows: 1

   * - Bit
     - Meaning when set
   * - 0
     - done
   * - 1
     - counting, ``capture`` is high
   * - 2
     - evaluating
   * - 3
     - a code reached 255 hits or the end codes differ by more than 1023 hits, so the results are
       not exact
   * - 4
     - code 0 or code 127 had no hits, so the ramp did not over-range and the offset is wrong
   * - 5
     - no hits in codes 1 to 126
   * - 6
     - a code found no free cache entry and was lost, so the ramp was too fast or too noisy

Bits 7 to 15 read zero.

Implementation
--------------

- **Clock gate.** ``bist_enable`` passes a two-stage synchroniser and a register that also turns
  the clock on while RST_N is low, and that register drives the enable of the kit's integrated
  clock gate (``sky130_fd_sc_hd__dlclkp_1``, through the flow's ``OPENROAD_CLKGATE`` module when
  the define ``OPENROAD_CLKGATE`` is set). Simulation and plain synthesis use a falling-edge
  register and an AND gate in its place, which gates the same cycles. The reset therefore works
  with the test disabled, but RST_N must stay low over at least two rising CLK edges.
- **Sampling.** ``adc_logic`` updates D on one falling CLK edge in four (fall 0, 87.5 ns after the
  sampling instant at 10 MS/s), and raises DVALID with the first update. The self-test copies D
  and DVALID on every rising edge, takes the first code on the edge after the copy of DVALID
  rises and every fourth edge from then on, so it samples each code once, in its four-cycle hold.
- **Histogram ring.** The counts of codes 1 to 126 are 8-bit words in a ring of plain flip-flops
  that moves one word a clock. A random-access version (126 words of enable flip-flops with a
  read multiplexer) took about 1,000 cells more in the flow's synthesis. A code that arrives while
  its word is elsewhere in the ring waits in one of four cache entries (code and a 6-bit count) and
  is added when its word reaches the head. A code that matches the head is added at once. The end
  codes drive an 11-bit up/down count of h_127 - h_0.
- **Clearing.** After reset and after every rise of ``capture``, one turn of the ring (126 CLK
  cycles) writes zeros in place of the old counts, and codes that arrive meanwhile are kept. The
  evaluation also leaves zeros, so the ring holds zeros in normal operation.
- **Evaluation.** The scan works in integers. It keeps the largest and smallest counts, and the
  extremes of E_k = 126 (hits below transition k) - (k - 1) S, so that DNL_k = (126 h_k - S) / S
  and INL_k = E_k / S are ranked without a division. Each code takes four CLK cycles (the product
  126 h_k - S, the low and the high half of E, the comparisons), so that no adder of the scan is
  wider than 18 bits. A 23-bit ripple adder of the flow's synthesis took 15.5 ns in the slow
  corner, against the 16.7 ns period at 60 MHz. The ring moves a word every cycle, so the scan
  takes seven words as they pass, works through them, and waits for the next seven. The 18 groups
  take 133 cycles each.
- **Readout.** A serial divider takes 17 quotient bits of 512 abs(N) / S for the addressed result
  and rounds them to the nearest step. It repeats this in a loop of 21 CLK cycles, so the result
  registers are computed when read and hold no flip-flops of their own.

Limits
------

- The cache needs a slow ramp. One turn of the ring is 32 conversions, so the codes of a turn must
  fit in four entries beside the head. In testbench runs, quantized ramps with Gaussian noise
  lost no code at 64 hits a code with 0.4 LSB rms or at 16 hits a code with 0.3 LSB rms. Runs at
  64 hits with 1.0 LSB rms and at 12 hits with 0.3 LSB rms set bit 6 of the status.
- A code with more than 255 hits (DNL above +2.98 LSB at 64 hits a code) is held at 255, and
  bit 3 of the status is set.
- The offset count saturates at 1023 hits, which is 16 LSB at 64 hits a code.
- The self-test draws power only while ``bist_enable`` is high. With it low, the flow's power
  report for ``adc_digital`` at 10 MS/s (tt Liberty, extracted wires, thermometer inputs at 0.25
  transitions a cycle) gives 1.11 mW, against 5.58 mW before the clock was gated. Of that, the
  gated clock tree takes 1 uW, and the clock tree of ``adc_logic`` 0.13 mW.

Verification
------------

``make bist`` writes three quantized ramps with a fixed seed under ``build/bist/codes`` (an ideal
converter with 0.1 LSB rms of noise, one with a missing code, and one with random transition errors
and an offset), runs ``benches/bist_tb.sv`` on each in Icarus, and compares every register with
``histogram_linearity``. A register that is more than one step from the Python value counts as a
disagreement, and counts, flags and positions must match exactly (a position may take any code
whose value is within one step of the worst). The target fails on any disagreement. More code
files can be given in ``BIST_CODES``, for example those of the real-number model once it exists.

The testbench drives ``adc_digital`` through its thermometer inputs, so the codes take the logic's
own D and DVALID timing. Before the code file it runs one complete capture and one capture that
it restarts during the evaluation, so the results also show that every capture starts from an empty
histogram. It counts unknown output bits in reset, after reset and at every register read.

The testbench also checks the clock gate, and prints the number of failed checks as
``gating_errors``, which must be zero. It resets the converter with ``bist_enable`` low and
expects ``data`` and ``done`` cleared, runs a ramp with the test disabled and expects no
evaluation and no hits, and after the readout lowers ``bist_enable`` again, expects ``data`` to
hold while ``address`` changes, and expects a reset to clear the results.

The same target synthesises ``adc_digital`` with Yosys to the kit's sky130_fd_sc_hd Liberty (tt,
25 C), fails on any latch, and prints the cell count. The stock OpenROAD flow's synthesis step
with a 16.7 ns clock gave 3,303 cells for ``adc_bist`` alone and 3,539 for ``adc_digital``, over
the 3,000 that were aimed at, because the four-step scan added its pipeline registers. OpenSTA
on that netlist, with the ss_100C_1v60 Liberty, a 5 % derate and no wires, gave 3.6 ns of setup
slack in the self-test. Placement and routing were not run here.
