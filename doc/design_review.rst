Design review
=============

The plan was reviewed before any design work, and each finding below was fixed in the plan or in
the first circuit. R17 to R19 come from the review of the plan's second revision of the residue
path, and R20 to R28 from the review of the signed-off first circuit. The designers' design of that
revision (design notes, "Second revision of the residue path") was then reviewed by one reviewer
who had only the specification, the plan and that design, before any of it was built, and R29 and
R30 are its findings. The table gives the failing case, its severity, the fix and the run that
covers it. Bench names are those of ``signoff/adc.toml``, so ``signoff sim signoff/adc.toml BENCH --corner tt``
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
   * - R17
     - With one capacitor a side the noise gain is 7.6, so the OTA's 2.7 mV input offset still
       reaches the RA output as 20.5 mV sigma (0.55 LSB). The worst of 30 draws carries -1.16 LSB,
       and about a quarter of mismatch ramps would read 2 LSB off.
     - SNDR margin and yield.
     - The OTA's offset is stored in the RA reset on an auxiliary NMOS pair at its folding nodes,
       held on 100 fF a side (``cells/ota.sch``, ``cells/offset_store.sch``; design notes, "Offset
       stored in the reset").
     - ``ra_offset`` (row ra_offset_sigma and a goal of 7.5 mV, 30 fixed-seed samples at every
       corner): on the extraction, in the clean-clone run at d0b7c8d, 1.01 mV at tt and 1.32 mV at ff_hot, and 7.52 mV at ss_cold, where the bench read the third conversion before the store had converged from a cold start. The bench now reads the fifth and runs outside CI (``make ra_offset``): 0.90, 0.68 and 1.28 mV at 0361c9a. Its goal is not in CI and is listed in ``signoff/pending``. The model bench's 30 seeds gave 0.85, 0.87 and 1.13 mV in the same run. The model bench prints ``ra_offset_sigma_mv`` from its own 30 seeds.
   * - R18
     - On a ladder shared with the flashes, SEL_2 at -281 mV steps T10 and T22 by about 14 mV
       (0.75 LSB) while fine comparators may still be sampling them.
     - Would break the ramp and model_dnl if SEL led the comparators' release.
     - The flashes take their taps from ``flash_ladder``, and no comparator uses the subtractor
       ladder.
     - ``settling`` prints ``flash_tap_error_lsb``, the worst of flash tap pairs 2, 6, 10 and 14
       when PTRB opens the fine comparators' inner resets, against their share of the reference:
       0.097, 0.038 and 0.063 LSB at tt, ss_cold and ff_hot on the extraction (run at d0b7c8d).
   * - R19
     - With comparators on the subtractor ladder, the PH2 kick (about 10 fC on taps 2 and 30) would
       have to be gone by the comparators' release.
     - A ladder check against the wrong instant would pass a ladder that corrupts thresholds.
     - The deadline is the fine strobe, where the selected tap's error enters the residue.
     - ``settling`` prints ``tap_error_lsb``, the subtractor tap pairs of ranges 0 and 1 at the fine
       strobe against their values late in AMP: at most 0.0002 LSB at every corner (same run).
   * - R20
     - The agreement bench read the ramp bench's tt slices from the folder beside its own.
     - A rule of the sign-off broken.
     - ``scripts/agreement.py`` simulates its own slices, always.
     - ``agreement`` in every sign-off run (1 code of 100 differed, by 1 LSB, at d0b7c8d).
   * - R21
     - The RA's offset sigma came from three mismatch seeds.
     - The model's worst corner figures were not established.
     - The model's block runs take 30 ladder seeds (960 segments), 10 comparator seeds of three
       comparators each (30 offsets) and 30 residue seeds (30 common offsets, 60 range gains). The
       residue seeds run one group of ranges 0 and 7 after one conversion of settling from the
       nominal state, to keep their cost.
     - ``model`` prints ``segment_samples``, ``comparator_offset_samples``,
       ``residue_offset_common_samples``, ``residue_offset_range_samples`` and
       ``residue_gain_samples`` beside its figures.
   * - R22
     - A coherent 3 MHz sine on the whole transistor converter lost 2.5 to 3.7 dB against an ideal
       quantizer on the same samples, where the model lost about 0.4 dB.
     - model_sndr was met on a model that was 1.5 to 2.8 dB optimistic.
     - ``make sine`` converts a coherent 2.97 MHz full-scale sine in four slices of 16 conversions
       at every corner and prints the codes' SINAD beside an ideal quantizer's and the model's on
       the same sampled inputs, and the tracking lag. On the second revision (residue path as schematic, work tree of d0b7c8d) the codes gave 43.91, 44.16 and 44.11 dB at tt, ss_cold and ff_hot, the ideal quantizer 44.26, 44.11 and 44.12 dB and the model 44.22, 44.21 and 43.98 dB, with bus lags of 0.35 to 0.40 ns. The first circuit had lost 4.2 dB at ss_cold in the same target. On the extracted residue path (circuits of b18f0b0, trapezoidal integration with ``rshunt``) the codes gave 42.71, 42.48 and 42.34 dB against a model of 44.15, 44.20 and 43.50 dB: the model is 1.2 to 1.7 dB above the transistors, not within the 1 dB asked for, and this stays open (``signoff/pending``, sine_model_agreement).
     - ``make sine``, outside CI (README, "Sine on the transistors").
   * - R23
     - Over-range inputs between in-range inputs (found sound).
     - None.
     - None needed.
     - ``make sine`` also runs +-0.62, +-0.75 and +-0.9 V each followed by an in-range input at tt
       and ss_cold: all 12 codes right at both corners on the second revision (residue path as schematic). On the extraction all 12 were right at tt, and at ss_cold the in-range input of -4.69 mV after -900 mV gave code 65 against 63.
   * - R24
     - The clean-clone CI took 417 core-minutes, an hour on a slower machine.
     - The CI aim, and the 120-minute limit of a landing on a 2-core machine.
     - ``.ci/run`` prints its CPU time beside its wall time. The run at d0b7c8d took 5,981 s and 707 core-minutes, with the start-up run at ff_hot and the flow timed out. Trapezoidal integration (about 30 % fewer time points a slice), ``rshunt=1e12`` (start-up at tt in 4.2 instead of 11.6 Newton iterations a time point) and the Cf fault on the settling bench instead of the model brought the clean-clone run at 6aa7535 to 4,226 s and 477 core-minutes, with both configurations signed off. The aim of 240 core-minutes and 45 minutes is not met and stays open (``signoff/pending``, ci_time).
     - ``.ci/run`` (README, "Simulation time").
   * - R25
     - The logic's 1.107 mW comes from a default input activity, with the self-test's inputs moving.
     - Half the transistors' power again, for a figure that is not measured.
     - Still open: the power from a VCD of the logic bench goes with the drawn blocks.
     - ``signoff/pending`` (logic_power_activity).
   * - R26
     - A mismatch ramp slice was stopped unread after 40 minutes.
     - A stall that CI could meet.
     - ``make mismatch`` runs five seeds, and every ramp slice prints its time points, rejected
       points and Newton iterations beside its time (``scripts/ramp_slices.py``). On the second revision every slice of the five seeds ran to its end: 1 LSB on each seed, mean code error within 0.03 LSB, every slice within 11,370 to 11,560 time points and 48,900 to 50,300 iterations (README, "Mismatch").
     - ``make mismatch``, outside CI.
   * - R27
     - The subtractor ladder's inner segments placed each tap pair at the mean over three corners
       of its subtractor's offset.
     - A correction that hid its cause.
     - Both ladders are back to 32 equal segments. A residue offset that follows the tap pair
       remains, +4.3 mV in range 0 to -4.2 mV in range 7 at the RA output at tt on the schematic
       (0.11 LSB at the input): the taps weigh about 0.2 % more than the input. Its cause is not
       found yet, and the model takes it range by range (design notes, "Second revision"). On the
       extraction the model's range offsets step instead by 6.5 mV at tt and 8.8 mV at ff_hot between
       ranges 3 and 4, which the schematic does not show; where in the layout it comes from is not
       found yet.
     - ``settling`` prints the residue errors of ranges 0, 7 and 1 at the fine strobe (within 0.08 LSB on the extraction at every corner, run at d0b7c8d),
       and ``model`` its range offsets.
   * - R28
     - The lock judged the fine comparator's offset at tt only.
     - A limit narrowed to one corner.
     - The lock now judges it at every corner with 30 samples, and the project's copy is synced.
     - ``offset`` at every corner: 1.36, 2.01 and 1.64 mV at tt, ss_cold and ff_hot (run at d0b7c8d, schematic).
   * - R29
     - Second revision, first draft: the bus switch (nfet W=2 and pfet W=4) measured 1.12, 5.45 and
       2.05 kohm at 0.6, 0.9 and 1.2 V at ss_cold, and a full-scale 3 MHz sine through it into Cs gave
       HD3 of -45.9 dBc. The tap switch was as weak at taps 14 and 18.
     - Breaks the sampler's -55 dBc target and erodes model_sndr.
     - The bus switch is nfet W=6 and pfet W=24, the tap switch nfet W=4 and pfet W=12, and the
       loop and settling benches also run range 3 and range 1.
     - ``bootstrap`` prints ``hd3_dbc`` at 3 MHz through the bootstrap, bus and bus switches
       (``make bootstrap``): -69.6, -57.9 and -83.4 dBc at tt, ss_cold and ff_hot (schematic).
   * - R30
     - Second revision, first draft: a 28 to 35 kohm hold gate at ss_cold put a pole near 39 MHz
       inside the offset store's loop (about 37 degrees of margin), and with no output short the
       store slewed from the last full-scale residue. The stored value kept 16.7 mV of the previous
       residue at ss_cold at 10 MS/s and up to 26.6 mV at 15 MS/s.
     - A conversion-to-conversion error of about 2.4 % of the residue, 0.38 LSB of DNL.
     - The hold gate is nfet W=2 and pfet W=4 (about 5 kohm at ss_cold), and an output short on
       the NOR of AMPS and PH1E clears the residue before the store closes. The store runs from the
       end of the short to the sampling instant.
     - ``ra_offset`` (three conversions with the same residue), ``ramp15``, and the sine of
       ``make sine``.
