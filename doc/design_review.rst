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
     - ``loop`` prints the operating point's ``op_out_cm_v``, and ``settling`` the switched
       residue path's ``tran_out_cm_v`` late in AMP. ``ramp`` discards 2 conversions a slice.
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

Review of the first circuit
---------------------------

The first transistor-level converter was reviewed in the same way. Its findings were repaired with
the corners and the layout.

.. list-table::
   :header-rows: 1
   :widths: 8 30 14 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - The logic's d_cosim outputs 10 ps after its events. At ff_hot ngspice then cuts back steps
       that have passed an output, the Icarus shim prints "time reversal", and the ramp and
       start-up runs there are void.
     - ramp_corners and startup cannot be met.
     - The logic's outputs appear 300 ps after the clock edge, the kit's dfxtp_1 clock-to-output
       time at tt. Gear integration at every corner. All logic outputs move alike, so the phase
       separations hold, and the sampling instant is 0.75 to 0.91 ns after the clock edge.
     - ``ramp`` and ``startup`` at tt, ss_cold and ff_hot in CI, which fail on any ngspice error.
   * - R7
     - The leaf cells were grids of devices joined only by labels, so no topology could be read.
     - The views cannot be reviewed.
     - The subtractor, select, OTA, CMFB, feedback and comparator sheets are drawn with wires,
       signal flow from left to right and mirrored halves.
     - ``make compare-schematics`` shows each redrawn netlist equal to the one before, device for
       device, with netgen (6 of 6 cells match uniquely).
   * - R8
     - The loop bench built the selected subtractor by hand with 2 um select switches and one MIM
       for the fine flash. ``make bootstrap`` could not fail. Benches named the kit by a path of one
       machine.
     - The phase margin described another circuit, and an oxide overstress would pass.
     - The loop bench holds the eight real subtractors, the select cell, the bus short and the 31
       fine comparators on their own ladder, in its loop copy and in its switched copy (the
       residue path itself). ``make bootstrap`` fails where the largest gate-source or gate-drain
       voltage exceeds the lower of the corner's supply and 1.95 V, the range of the kit's models of
       a 1.8 V device (SkyWater SKY130 PDK documentation, "Device Details", "1.8V NMOS FET"). The
       benches take the kit from signoff and name no path.
     - ``loop`` at every corner, ``make bootstrap`` in CI.
   * - R9
     - The comparator stores no tap kick only because its high-Vt reset switches open before the
       tap switches on the same edge, which may not hold with slow phase edges.
     - fine_offset_sigma and the model's DNL at the corners.
     - The tap-following offset was found at ff_hot (+1.57 and -1.85 mV on pairs 31 and 1 with
       0.2 ns edges, +7.66 and -7.76 mV with 1 ns edges). The reset switches now have their own
       phase, which opens about 1.2 ns before the tap switches on every edge, and the same pairs
       read -0.07 and -0.21 mV (0.2 ns) and +0.21 and -0.30 mV (1 ns).
     - ``offset`` without and with mismatch at ss_cold, ff_hot and the crossed corners
       (``doc/crossed_corners.rst``).
   * - R10
     - CI took 44 minutes against a 30-minute aim, before any layout check.
     - The layout and model benches would push CI further.
     - Two warm-up conversions a ramp slice instead of 10, shown sufficient at tt and ss_cold, and
       a 1 ns print step. No row, corner or recorded conversion was dropped.
     - ``.ci/run`` prints the time of every long bench (README).
   * - R11
     - At ss_cold 27 of 100 ramp points read one code off, below mid-scale low and above it high.
     - Transitions pulled toward mid-scale by a third of an LSB use most of the DNL budget.
     - The fine flash's kick on the shared ladder left the subtractor taps 1.7 mV short at the
       sampling instant. The flashes now have a ladder of their own, with a quarter of the
       current. On the same ramp slice at ss_cold (schematic) the worst transition shift fell from
       0.379 to 0.085 LSB. On the extracted residue path the shift is back to 0.62 LSB at tt and
       0.91 LSB at ff_hot, with -0.39 and +0.49 LSB of residue error in ranges 0 and 7 at tt. Its
       cause is not confirmed, and it stays open (design notes, "Residue path layout").
     - ``ramp`` prints ``transition_shift_lsb``, the least shift of a transition that its codes
       prove.
   * - R12
     - The model's block runs gave a residue gain of 3.96 to 3.97 and range offsets that grow with
       the tap pair, so the coarse ranges sat 0.75 % closer than 16 fine codes.
     - Every coarse boundary lost about 0.25 LSB, and the model's DNL missed 0.5 LSB at every
       corner.
     - The ladders' end segments are sized apart: the subtractor taps T2..T30 span 0.9 % more and
       the fine thresholds 1 % less. The model's DNL at tt fell from 0.59 to 0.33 LSB, and the
       typical ramp's worst transition shift from 0.62 to 0.21 LSB. ss_cold still missed
       (0.608 LSB), with the step between ranges 3 and 4 left (R15).
     - ``model`` at every corner, ``ramp`` and ``agreement``.
   * - R13
     - The comparator's offset sigma at ss_cold was 5.59 mV over 10 samples, above the 5 mV of the
       specification, against 1.37 mV at tt.
     - The fine comparator offset takes most of the DNL budget at ss_cold.
     - The high-Vt reset switches of the auto-zero are W=1 instead of 0.42 um, so the stored
       offset settles in the reset phase at ss_cold. Over the same 10 samples the sigma is
       2.54 mV at ss_cold, 1.04 mV at tt and 1.25 mV at ff_hot.
     - ``offset`` (30 samples at tt in CI), and the model bench's own 8 mismatch seeds at every
       corner (1.35, 1.85 and 1.61 mV).
   * - R14
     - The logic counted the fine thermometer between its 6 ns input budget and the D register,
       8.9 ns of logic in the half period at the slow Liberty corner (-2.74 ns of slack).
     - flow_setup_slow missed.
     - THF is registered at rise 0 and D and DVALID load at fall 0, 12.5 ns later. SEL and AMP
       are each one gate of two registers. Slow setup slack is +0.06 ns, and D now changes
       87.5 ns after the sampling instant, inside the 1.25-period read of the transistor benches.
     - ``flow``, ``logic``, and every transistor bench with the logic in d_cosim.
   * - R15
     - At ss_cold the range offsets were flat at -15 mV in ranges 0 to 2 and +17 mV in ranges 5 to
       7 at the RA output, with a 16 mV step between ranges 3 and 4, where the Cr plates of a side
       swap between T14 and T18: an offset that follows the sign of the tap pair.
     - The model's DNL at ss_cold was 0.608 LSB and its SNDR 38.97 dB, both missing.
     - The subtractor ladder's segments lengthen towards the middle, so that each tap pair carries
       the mean over the three corners of its subtractor's residue offset referred to the input
       (T2, T6, T10 and T14 1.07, 1.14, 1.00 and 0.64 mV lower, their twins as much higher). The
       steps left between ranges are 0.11 LSB at most at every corner.
     - ``model`` at every corner (DNL, INL, SNDR), ``ramp`` and ``agreement``.
   * - R16
     - CI took 55 minutes against the 45 aimed at. The agreement bench simulated the typical ramp
       a second time, byte for byte the ramp bench's, and the model bench's residue mismatch runs
       drove the 31 fine comparators, which take 85 % of a residue run's time.
     - Misses the sign-off's 45-minute aim.
     - The agreement bench reads the ramp bench's tt slices when they are the same decks of the
       same run, and simulates them itself otherwise. The residue mismatch runs load the RA with
       the fine flash's input capacitance (342 fF a side from ``.ac`` at ss_cold) and are taken
       against a nominal run with the same load; their settling starts from the nominal run's
       settled state. The nominal parameters still come from runs with the whole fine flash. At
       ss_cold the common RA offset sigma moved from 31.48 to 31.56 mV, the range offset sigma
       from 2.16 to 1.96 mV and the gain sigma from 0.17 % to 0.13 %, and the block runs took
       26 % less time. The model's block runs and draws also take the cores that no runnable
       task holds (``/proc/loadavg``), up to eight, and the logic's flow runs on every core: it
       starts last, with the flow rows, and had been the run's tail at two cores (14.8 minutes;
       6.4 minutes alone on eight cores, with the same slacks to the picosecond).
     - ``.ci/run`` prints the time of every long bench and of the whole run: 38 minutes at
       79c7b27, with the same figures as before.
