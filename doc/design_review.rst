Design review
=============

The plan was reviewed before any design work, and each finding below was fixed in the plan or in
the first circuit. The table gives the failing case, its severity, the fix and the run that covers
it. Bench names are those of ``signoff/adc.toml``, so ``signoff sim signoff/adc.toml BENCH --corner tt``
repeats any of them.

.. list-table::
   :header-rows: 1
   :widths: 8 30 14 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single capacitor with its inner plate on the tap stores the inner-node parasitic times the
       tap voltage. At -590.7 mV (ideal code 0) the reference acts as -535.5 mV and the output is 2.
     - Breaks ramp_typical, ramp_corners and model_dnl.
     - Each subtractor has Cs on the bus and Cr on the opposite tap, with both inner plates on one
       node held at VCMI in TRACK (``cells/subtractor.sch``). The inner node carries no signal.
     - ``settling`` prints ``residue_error_r0_lsb`` and ``residue_error_r7_lsb``. ``ramp`` at every
       corner. The extracted residue path is not drawn yet.
   * - R2
     - A two-pair preamplifier steers fully on the outer tap pairs, so the threshold of fine
       comparator 24 is set by tail mismatch (4 LSB for 1 %).
     - Breaks the function in any mismatch run.
     - Every comparator has a capacitive input and one preamplifier pair, which sees only
       (signal - tap pair) around a fixed common mode (``cells/comparator.sch``).
     - ``offset`` on tap pair 31, with pairs 1 and 16 printed beside it, 30 mismatch samples.
   * - R3
     - The boosted gate reaches about 3.0 V while the bus still sits at 0.9 V in the first ns of
       TRACK at VINP = 1.2 V.
     - Reliability margin, no locked row.
     - The bus follows the input through a plain transmission gate before the boost is applied
       (``cells/bootstrap.sch``).
     - ``bootstrap`` prints ``max_vgs_v`` and ``max_vgd_v`` of the main switch while it conducts,
       from a bus start at VCM. ``make bootstrap`` runs it at every corner, and ``.ci/run`` calls it.
   * - R4
     - In the amplify configuration the summing nodes, the shorted bus and the CMFB node see only
       capacitors and gates, so the operating point before ``.ac`` is arbitrary.
     - Breaks phase_margin and cm_phase_margin, and the first codes of a ramp.
     - The loop bench gives the floating nodes DC paths that vanish at the loop frequencies and
       checks its operating point against a settled transient. Transient benches discard 10
       warm-up conversions.
     - ``loop`` prints ``op_out_cm_v`` beside ``tran_out_cm_v``. ``ramp`` discards 10 conversions.
   * - R5
     - The probe's clock had 32 edges in 200 ns, and the converter is near 1,450 MOSFETs, so one
       ramp is about 34 minutes of one core.
     - A time-out fails ramp_corners.
     - Whole-converter benches have ``minutes = 60``, and the time of every long run is printed.
       The first single ramp took 2,438 s of one core, so the ramp runs as four slices of 25
       conversions, each after its own 10 warm-up conversions.
     - ``.ci/run`` prints the wall time of each whole-converter bench. The README records them.
   * - Minor
     - A 60 dB OTA at beta 0.16 leaves 0.62 % gain error.
     - Residue gain budget.
     - With beta near 0.1 the OTA target is 66 dB.
     - ``loop`` prints ``dc_gain_db``.
   * - Minor
     - The planted fault "Cf of five units" cannot be built, since Cf is one unit.
     - Planted fault not buildable.
     - The fault is now Cf drawn at 60 fF instead of 50 fF.
     - Not built yet, listed in ``signoff/pending``.
   * - Minor
     - A thermometer with a bubble could close two subtractors through a transistor decoder.
     - Wrong residue on a bubble.
     - The logic derives one-hot SEL from the coarse ones count, so the code's j is the residue's j.
     - ``logic`` runs three bubbled thermometers (``benches/logic_tb.sv``).
