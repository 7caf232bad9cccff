Design notes
============

Each entry is a failure met while building the circuit: what failed, its cause and the fix. The
last section holds the design of the residue path's second revision.

Logic and co-simulation
-----------------------

- **Garbled logic inputs in ngspice.** A wrapper with one 40-bit input vector read wrong bits
  (THF[0] lagged, a spare bit toggled with the clock). Icarus's shim in ngspice keeps the state of a
  port in one 32-bit word, so a wider port is corrupted. The logic's own ports are used instead,
  since none is wider than 31 bits, and the deck lists their bits MSB first in declaration order.
- **AMP and STRF pulsed once after reset.** The falling-edge registers sampled the reset value of
  the phase count at the first falling edge after reset. Both now also need STRC, which is low until
  the first conversion has tracked.
- **Whole-converter runs twice as long as needed.** ngspice sets ``trtol`` to 1 where XSPICE devices
  are present, which doubled the time points. ``xtrtol=7`` in the project's options restores the
  usual truncation tolerance.
- **Analyses ran after the control block.** In batch mode ngspice runs a netlist ``.tran`` after
  ``.control`` has finished, so the post-processing found no vectors, and with a ``run`` it simulated
  twice. The decks run ``tran`` inside ``.control`` and take its stop time through ``.csparam``.

- **Icarus shim errors at ss_cold.** With trapezoidal integration, ngspice rejected time points
  about 0.24 ns after falling clock edges at ss_cold, after the shim had already advanced Icarus, so
  every run printed "time reversal" errors of 2 to 3 ps and signoff voided the start-up run. Gear
  integration (``method=gear``) removed them at ss_cold, and the slice runner now fails on any
  ngspice error line as signoff does for a deck. Under gear the same messages appeared at ff_hot
  instead (about 60 a ramp slice, 0.18 ns after falling clock edges), where trapezoidal
  integration had none. No run with both methods clean at every corner was found, so ramp_corners
  and startup stay open with a reason that starts with 'tool:', and the clean run of each corner
  gives their best figures.

Phase driver
------------

- **Comparator phases overlapped.** With 250 fF on each comparator phase line the edges took 0.9 ns,
  and PT and PA crossed mid-rail only 0.3 ns apart. The AMP delay chain was lengthened (L = 0.9 um)
  to give 1.2 ns between them.

Residue amplifier and bias
--------------------------

- **PMOS input pair without headroom.** pfet_01v8 has a threshold near 1 V, so a pair biased from
  VCMI = 0.55 V could not conduct. The pair and the PMOS cascodes use pfet_01v8_lvt.
- **Input-pair cascode at the corners.** A cascode on the input pair with its gate on VSS raised the
  gain but needed VCMI above 0.6 V, so the pair went into triode at ss_cold and ff_hot. It was removed,
  and the gain recovered with L = 2 sinks, L = 1 cascodes and loads, and a wider pair.
- **VCMI over corners.** A replica referred to VDD gave 0.29 V at ss, and a low-Vt replica gave
  0.71 V at ss_cold, which pushed the tail into triode. VCMI now comes from 40 uA into a res_high_po
  and spans 0.49 to 0.59 V over corners.
- **CMFB switches at 1.62 V.** Standard switches at mid-rail barely conducted at ss_cold, and the
  transient common mode settled at 0.75 V against 0.886 V at the operating point. The CMFB and output
  switches are low-Vt.
- **Loop-break values.** A 1 F and 1 GH break gave numerical noise above 1 MHz in ``.ac``. The loop
  bench breaks the loops with 1 nF and 1 kH and reads crossings from 100 kHz up.
- **Loop copy in the transient.** The break elements caused "timestep too small", so the loop bench
  shorts them with ``alter`` before its transient.

Sampler and subtractor
----------------------

- **Long-channel delay inverters in the bootstrap.** L = 1.5 stages kicked their own outputs to
  -0.46 V and 2.15 V through the channel capacitance. Short stages loaded by one capacitor unit
  replaced them.
- **Boost capacitor bottom plate below ground.** At the start of TRACK it reached -0.3 V, because the
  gate charged from the boosted plate before the plate was lifted. A trailing phase inside the cell
  holds the bottom plate at ground until the gate is up, and holds off the gate pull-down at the
  start of hold.
- **Mid-rail switches at ss_cold.** A standard-Vt Cr short never settled in 60 ns at 1.62 V and
  -20 C (residue error -150 mV), and the tap gates left 1 mV. The Cr short and tap gates are low-Vt,
  with the tap gate widened to 2 um and 4 um. The bus short in the residue path met the same problem
  (80 mV left between the halves) and is low-Vt too.

Comparator
----------

- **Switch dead zone at ss_cold.** Standard-Vt transmission gates at 1.62 V and -20 C were nearly
  off around 0.8 V, so the outer plates never reached the taps and decisions were wrong. The input
  transmission gates are low-Vt.
- **Tail headroom at ss_cold.** A standard nfet input pair had a threshold near 0.83 V with body
  effect, which left 0.2 V on the tail. The pair is low-Vt, and the tail keeps about 0.36 V.
- **Offset that followed the tap.** Pairs 31 and 1 showed +1.05 mV and -1.29 mV with no mismatch,
  because the tap switches opened before the inner reset on the same edge and their charge kick on
  the floating outer plates was stored. The reset switches are high-Vt, so they open earlier on the
  PHREFB edge. This relies on phase edges near 200 ps.
- **Offset sigma near 3 mV.** Tying each preamplifier gate to its own drain stores the input pair's
  offset but not the preamplifier's output offset, so preamplifier and latch offsets are divided only
  by gain times attenuation (about 6). The latch input pair and cross-coupled pair were enlarged, and
  the preamplifier pair slightly.
- **Attenuation 0.756 at ss_cold.** The high-resistance corner raised the preamplifier gain and its
  Miller capacitance. The input capacitors went from 4.5 um to 4.8 um a side.

Assembly
--------

- **Ramp 2 LSB off at ss_cold.** The first run at every corner met 1 LSB at tt and ff_hot but gave
  an S-shaped error of up to 2 LSB at ss_cold, largest around +-0.3 V. At the sampling instant the
  tap pair (T10, T22) was 6.7 mV short of its settled value, because the Cr and comparator kicks at
  the start of TRACK decayed with about 10 ns through the 850 ohm segments. The segments are now
  4 x 4 um (425 ohm), which leaves 1.2 mV at ss_cold, at a cost of 44 uA from the references.

- **Single ramp over 40 minutes.** The first whole-converter ramp at tt (110 conversions) took
  2,438 s of one core, about 22 s a conversion for some 1,300 BSIM4 devices, with about 100 s of
  parsing and parameter expansion before the first step. The ramp is now four side-by-side slices
  of 25 conversions, each after its own 10 warm-up conversions.
- **Start-up run at ff_hot over 60 minutes.** From a supply ramp with every capacitor empty, the
  ff_hot run was about three times slower than tt between reset and the first conversions, and it
  hit the bench's 60-minute limit while sharing the machine with the other benches. The cause was
  not found. The run now converts 15 times instead of 20 and releases reset at 300 ns instead of
  400 ns, which still shows up to 10 conversions with 5 valid ones after them. With that and gear
  integration the ff_hot run finished in 2,027 s in CI, where the trapezoidal run of 20 conversions
  had hit the 60-minute limit.

Corners and review repairs
--------------------------

- **Icarus shim time reversals at ff_hot.** With the logic's outputs 10 ps after its events,
  ngspice had to cut back analog steps that had passed an output, and where that failed Icarus was
  already ahead, so the shim printed "time reversal" and the run was void. The logic's d_cosim delay
  is now 300 ps, the clock-to-output time of the kit's dfxtp_1 flip-flop at tt in its Liberty tables
  (0.19 ns at ff, 0.66 ns at ss). Every output moves by the same delay, so the phase separations of
  the timing table hold. The sampling instant (PH1E falling) now comes 0.75 ns after the start of
  the clock edge at ff_hot, 0.81 ns at tt and 0.91 ns at ss_cold, and PH1 follows PH1E by 1.0 ns at
  ss_cold. A slice at ff_hot (3 warm-up and 6 recorded conversions) ran under gear integration with
  no shim error and no code error. Gear integration is used at every corner.
- **Comparator offset that followed the tap at ff_hot.** The high-Vt reset switches opened before the
  tap switches only by their threshold, on the same PHREFB edge. At ff_hot that margin was gone:
  with no mismatch, pairs 31 and 1 read +1.57 and -1.85 mV with the bench's 0.2 ns edges, and +7.66
  and -7.76 mV with 1 ns edges (+1.34 and -1.43 mV at tt). The reset switches now have their own
  phase, PHRSTB, which the phase driver takes from before the 1.2 ns chains that now delay PT and PA
  (PTRB for the fine flash, PARB for the coarse flash), so the reset opens about 1.2 ns before the
  tap switches on every edge. At ff_hot the same pairs read -0.07 and -0.21 mV with 0.2 ns edges and
  +0.21 and -0.30 mV with 1 ns edges, and at tt with 1 ns edges +0.12 and -0.16 mV.
- **Transitions pulled toward mid-scale.** At ss_cold, 7 of the 25 conversions of ramp slice 1 read
  one code low, and the point at -212.1 mV, 0.379 LSB inside its code, read the code below. A bench
  of the eight ranges at ss_cold (input 40 mV above each range centre) put the residue 0.19 to
  0.33 LSB (input-referred) short of its nominal value, worst in ranges 2 and 5. The subtractor taps
  were the cause. At the sampling instant tap pair (10, 22) was still 1.7 mV short of its settled
  difference and moving by 0.6 mV/ns, because the 31 fine comparators swing their input capacitors
  from the RA outputs onto the taps at the start of TRACK. With the fine flash on ideal taps the tap
  error at the sampling instant fell to 0.05 LSB and the worst range error to 0.13 LSB. Gating the
  Cr short with SEL, so that only the selected subtractor kicks the ladder, gave 0.28 LSB and was not
  taken. The flashes now take their taps from a ladder of their own (``flash_ladder``). The
  same slice then had 3 codes off and a worst transition shift of 0.085 LSB. The fine thresholds
  see the flash ladder's kick 37.5 ns after it, and at the RA output, where it counts a quarter.
- **Reference droop.** A second ladder like the first drew another 44 uA from VREFP and VREFN
  through the bench's 20 ohm, and the full scale came out 3.5 mV short at tt, a gain error of
  0.6 % that moved the end transitions toward mid-scale. The top ramp slice at tt then had 7 codes
  off and a worst transition shift of 0.319 LSB. The flash ladder's segments are now 4 x 16 um
  (about 1.6 kohm), so it draws a quarter of the current and the gain error is about 0.37 %. The
  same slice then had 4 codes off and a shift of 0.198 LSB, and slice 1 at ss_cold kept its 3 codes
  and 0.085 LSB. The droop is a gain error, so it enters neither DNL nor an endpoint INL. The ramp
  bench prints the worst transition shift that its codes prove (``transition_shift_lsb``).
- **Loop bench cost.** With the real subtractor bank, select cell and fine flash in both its
  copies, the loop bench took about 10 minutes of one core a corner, most of it in the 1 us
  switched transient, and the planted OTA fault runs it again at every corner after the other
  rows. The switched transient left the loop bench, which keeps the operating point and the two
  ``.ac`` runs, and the settling bench, which already runs the residue path on its real phases with
  the fine flash as load, prints the settled output common mode (``tran_out_cm_v``) instead.
- **Comparator gates floating in the loop bench.** With the fine flash held in AMP, the
  preamplifier gates have no DC path, so they floated to VDD and the operating point needed gmin
  stepping. Each gate has 1 Gohm to the drain that resets it, as the loop breaks do.
- **A good settling figure refused as unitless.** At sf, 1.62 V, -20 C the settling error was
  0.26 mV, and signoff took the figure for one that lacks its unit's prefix. The crossed-corner
  configuration lists ``error_mv`` under the bench's ``as_printed``.
- **CI time.** A ramp conversion at tt takes about 600 time points with 4.1 Newton iterations each,
  and 74 % of the time goes into loading the device equations (123 s of 167 s in a 5-period run).
  In runs with no warm-up at tt and ss_cold, held at -212.1 mV, the first conversion after reset
  read 23 where 41 was due, and the seven after it read 41. Each slice now has 2 warm-up conversions instead
  of 10. The print step of the long runs is 1 ns, which sets ngspice's largest step. A
  25-conversion slice at ss_cold gave the same 25 codes as with 0.5 ns, in 739 s instead of 784 s.
  Solver options were tried and not taken: ``bypass=1`` ran a short ramp 21 % faster but moved the
  settling bench's residue by 54 mV at tt, ``vntol=1e-5`` moved the residue errors by 0.03 LSB, and
  ``abstol=1e-10`` gave the same figures but only 4 % faster on an equally loaded machine.

Residue path layout
-------------------

- **First extraction missed settling.** It gave 11.3 mV at tt and 13.8 mV at ss_cold. SUMP and SUMN
  ran on adjacent tracks across the 400 um channel (32 fF between them, 86 fF on SUMP), inner
  tracks coupled up to 18 fF into the summing nodes, and the two RA outputs ran side by side for
  about 900 um (86 fF between them). The summing nodes now take the tracks nearest their switches,
  with the select switches gathered at the row centre, the inner nodes run between VSS shield
  tracks, the RA outputs and folding nodes are kept apart by empty tracks, and the Cf and CMFB
  bottom plates are brought up to the inner channel beside Cf.
- **Output offset of -23 mV.** SUMN alone coupled 0.8 to 0.9 fF to AMPRB and PH1E, where its OTA
  input track sat beside the gate channel and its inner-channel track beside the switch row.
  Shields around the summing tracks and a mirrored switch row brought the residues to +0.492 and
  -0.500 V at tt.
- **MIM spacing.** A 5.8 um pitch broke capm.2b and capm.11. The units are on a 6.4 um pitch with
  0.14 um plate enclosure and one plate a column, and metal3 jumpers from the inner channel sit
  midway between columns, clear of the array's via stacks.
- **Floating dummies.** The dummy columns at the ends of the MIM array had both plates tied but no
  net, so the extraction held a floating node. Transient benches got past it through ngspice's
  transient fallback, but the loop bench's operating point failed (singular matrix, output common
  mode 1.72 V). The dummies are now on VSS.
- **Magic in batch.** Saving by path put the path into the GDS cell name, `units microns` broke the
  kit's device generator, a Tcl procedure named `port` hid Magic's own command, and the gate
  contacts of flipped devices were read as source and drain stripes. The script avoids each.
- **Residue error of ranges 0 and 7 on the extraction.** The settling bench gives -0.39 and
  +0.49 LSB at tt on the extraction against -0.17 and +0.18 LSB on the schematic. The extraction
  couples the top plates of neighbouring subtractors by 0.7 to 0.9 fF (no shield between array
  columns). An unselected subtractor's inner node floats and moves when AMP shorts its plates, and
  that charge reaches the selected summing node. This is the likely cause, and it was not
  confirmed by a run. A shield between the columns of different subtractors, or a Cr short
  gated by SEL so that unselected inner nodes stay still, would remove it.
- **Bus switches shorted to their gates (second revision).** For a two-finger device with
  L = 0.15 um the kit's generator places the gate contacts alternately above and below the
  channel. In the flipped row of outer-plate switches the drops to the bus channel ran into the
  upper contacts, and LVS found every outer plate on its bus. Such devices are drawn in one-finger
  pieces, and the script now stops on any device with gate contacts on both sides.
- **Residue gain short on the extraction (second revision).** With a stand-in for PH2, the first
  draw gave +471.7 and -478.7 mV at tt for the +-500 mV residues, 4.6 % less gain than the
  schematic on the same phases. Removing the extraction's wiring capacitance in parts put about
  1.3 % of it on the aux inputs and the rest on the summing island (the summing node and the
  selected inner node). In AMP any charge from an output into its aux input is feedback through
  the aux pair, and the store gate's two drops ran side by side down the inner channel (6.1 fF
  from RESP to AUXP). The island took charge from the output, which adds to Cf, and from its N
  twin and neighbouring columns, which float with it and step at PH2. The select switches had
  been turned so that INNERPj and INNERNj ran side by side (3.9 fF). The fixes:

  - each hold capacitor on its own side with its store gates beside it, and AUXP and AUXN on the
    track nearest the switch row
  - the switch row mirrored as a whole, P switches on the left and N on the right
  - the output jumpers outside the spans of the summing and aux tracks
  - the two exits of Cf and the CMFB capacitors on opposite sides of the plate
  - VSS metal4 strips between the array columns

  On the real phase driver the residues are now +485.6 and -494.4 mV at tt against +497.2 and
  -499.5 mV on the schematic, 1.3 to 2.1 % less gain over the three corners. The store gates' own
  stripes leave 1.3 fF from RESP to AUXP.
- **Latch-up spacing (second revision).** Magic's LU.2 and LU.3 failed where the centre of the
  NMOS row (cascodes, aux pair and output short) and the twelve PMOS loads lay more than 15 um from
  a tap. Taps were added there.
- **MIM clearance.** The channels' edge margins went from 0.8 to 0.5 um, but the via2 pads on
  the tracks next to the array then broke capm.11 and capm.2b_a (1.34 and 1.2 um to unrelated
  metal3), so the array keeps 1.1 um to the channels on both sides.
- **Residue gain still short on the extraction.** After the second revision the +-500 mV residues
  were 1.3 to 2.1 % short of the schematic. We listed what couples an output, or a node that
  follows it in AMP (CFP, CFN and the CMFB plates RP1, RN1), into the aux inputs and the inner
  nodes, against what the twin output couples into the same node:

  - 1.30 fF from RESP to AUXP (0.00 fF from RESN), in the store gates' own stripes
  - 0.44 fF from RP1 to INNERP1, 0.37 fF from RESP to INNERP3 and 0.35 fF from CFP to INNERP6
    (about 0.1 fF from the twins), where the bottom-plate exits of the CMFB capacitors and Cf
    rose over or beside the select switches' inner-node drops
  - about 0.06 fF from CFP into every P drop and the AUXP exit, since the CFP track spanned them
    and the CFN track did not

  The fixes:

  - off copies of the store gates (MD1 to MD4 in ``offset_store``), each drawn as the mirror
    image of its store gate about the aux stripes, which now give 1.27 fF from RESP and 1.16 fF
    from RESN to AUXP
  - VSS and VDD tracks in the gate channel of the inner-node row for the copies' gates
  - bottom-plate exits 0.4 um wide, each over a VSS tap between two select switches, and each
    Cf turned so that its output plate leaves at the gap in the centre of the select row
  - the CFP and CFN tracks on the same span

  Exits on metal4 coupled a third as much into the drops, but 0.65 fF into the AUXP exit and 1 fF
  into Cf's own summing-node exit, so they stay on metal3. What is left is up to 0.13 fF of
  differential coupling into the inner nodes of ranges 1 to 4, mostly from the RESP and RP1 exits
  about 1 um from their drops, and 0.06 fF of differential feedback onto each aux input. The
  settling bench now gives:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Residues, extraction (mV)
       - Residues, schematic (mV)
       - Gain short
       - error_mv
     * - tt
       - +492.2, -501.0
       - +497.2, -499.5
       - 0.35 %
       - 1.28
     * - ss_cold
       - +492.4, -499.9
       - +496.6, -498.5
       - 0.27 %
       - 0.49
     * - ff_hot
       - +491.0, -500.9
       - +496.7, -499.2
       - 0.41 %
       - 2.84

  The extraction still moves the output offset by -2.7 to -3.7 mV against the schematic, as it
  did before these changes.

Model and error budget
----------------------

- **Residue ranges spaced short of the fine scale.** The model's block runs at tt gave a residue
  gain of 3.967 instead of 4 (finite OTA gain and the summing-node parasitics) and range offsets
  that grow with the tap pair, from -11.6 mV in range 0 to +17.9 mV in range 7 at the RA output.
  The subtractors weigh their reference 0.75 % short of the input, so the ranges were 148.9 mV
  apart while 16 fine codes spanned 16.14 LSB, and every coarse boundary lost about 0.25 LSB.
  With no mismatch the model's DNL was 0.27 LSB at tt, 0.43 LSB at ss_cold and 0.40 LSB at
  ff_hot. The ladders' end segments are now sized apart. The four outside T2..T30 in ``ladder``
  are 4 x 3.675 um, which widens the subtractor taps by 0.9 %, and the two outside T1..T31 in
  ``flash_ladder`` are 4 x 18.6 um, which narrows the fine thresholds by 1 % to the RA gain. On
  the model the DNL with no mismatch fell to 0.12, 0.19 and 0.18 LSB. On transistors, the
  agreement bench's typical ramp then had 15 of 100 codes one off, where the ramp of the last
  sign-off had 37.
- **RA offset common to every range.** Three mismatch seeds of the residue path moved the RA output
  by -22, +41 and +7 mV in every range alike (sigma 27.5 mV at tt, 31.4 mV at ss_cold), against 1.1
  mV between ranges. The OTA's input offset reaches the output multiplied by the noise gain, (Cs +
  Cr + Cf + parasitics) / Cf, about ten. Referred to the input this is 0.73 LSB of converter offset,
  the source of the offset near +1 LSB that two of the three mismatch ramps showed. An offset moves
  the whole transfer and leaves DNL alone, but a full-scale sine then clips: the model's worst SNDR
  at tt was 39.0 dB with it and 42.6 dB without it. Sizing does not remove it. Gate-voltage steps of
  1 mV on each OTA device, in an operating point with the OTA in unity feedback, put the input pair
  at 93 % of the offset variance: the kit gives pfet_01v8_lvt a Vth mismatch of 10.9 mV um, 2.7 mV
  sigma for the 64 / 0.5 um pair, against 0.55 mV from the NMOS sinks and 0.5 mV from the PMOS
  sources. A pair four times larger (128 / 1 um) halves its sigma but raises its Cgs from 100 to 430
  fF, and the noise gain from about 11.6 to 18, so the output offset falls by 13 % only. The
  regular-Vt pfet_01v8 matches 1.9 times better, but its Vth of 1.08 V at ss_cold leaves the tail
  current source 4 mV of drain-source voltage at 1.62 V. Only an offset-cancelled RA (the inner
  nodes sampled against the OTA's own virtual ground rather than VCMI) would remove it. It stays as
  it is: with the range offsets straightened (next entry) the worst of the 30 draws at ss_cold,
  -1.77 LSB of offset, gives 40.14 dB, where an ideal quantizer with that offset gives 40.55 dB.
- **Residue offset that changes sign with the tap pair at ss_cold.** At ss_cold the range offsets
  are -15.2, -17.1, -15.2, -8.2, +8.2, +16.2, +17.5 and +17.5 mV: flat at the ends and with a 16 mV
  step between ranges 3 and 4, where the two Cr plates of a side swap between T14 and T18. The
  charge that the Cr tap transmission gates leave on the floating outer plates depends on the tap
  voltage, and the Cr short carries the difference into Cf. The step is 0.44 LSB at the input and is
  what the end-segment sizing cannot straighten. With the comparator offset it held the model's DNL
  at ss_cold to 0.61 LSB and its SNDR to 38.97 dB. The fix is in ``ladder``: its segments lengthen
  towards the middle (3.525 um at the two ends of each side, then groups of four at 3.995, 4.01 and
  4.025 um, and 4.09 um for the four between T14 and T18), so that T2, T6, T10 and T14 sit 1.07,
  1.14, 1.00 and 0.64 mV lower than with equal inner segments, and T30, T26, T22 and T18 as much
  higher. Each subtractor's reference then carries the mean over the three corners of its own
  residue offset referred to the input. The steps left between ranges are 0.11 LSB at most at every
  corner. In the sign-off run at 4862347 the model at ss_cold gave 0.313 LSB of DNL (0.608 at
  a3b7561), 0.438 LSB of INL (0.576) and 40.14 dB of SNDR (38.97), and the worst DNL of the three
  corners is 0.359 LSB, at ff_hot. The typical transistor ramp shows it too: 6 of its 100 codes one
  off instead of 15, and its worst transition shift 0.10 LSB instead of 0.21.
- **Model draws with independent range offsets.** The first model run drew each range's offset
  with the pooled 27.5 mV sigma, as if every subtractor had its own RA, and gave 1.17 LSB of DNL
  at tt. The draws now take one common RA offset and the 1.1 mV range part apart.
- **Segment sigma with sized end segments.** Once the end segments differed, the model's ladder
  sigma came out at 2.2 % instead of 0.72 %, because each run was taken against its mean drop.
  Each segment is now taken against its own nominal drop.
- **Planted Cf fault refused at ss_cold.** With Cf at 60 fF the residue gain falls to 3.3, and in
  draws with a negative RA offset code 127 was never reached on the model's ramp, which went 2 LSB
  past each end of the full scale. The code-density measurement refuses such a ramp, the model
  bench exited with an error, and signoff counts a crash as no catch. The model bench's ramp now
  goes 8 LSB past each end, so the faulty converter is measured (INL 2.55 LSB at ss_cold) and the
  good one's figures move by the new sampling phase only (INL at ss_cold 0.403 to 0.438 LSB). The
  self-test's tester ramp keeps its 2 LSB.
- **The flow on one thread.** ``flow/run.sh`` gave the flow ``NUM_CORES=$(nproc)``, but signoff
  sets ``OMP_NUM_THREADS=1`` for its ngspice runs and ``nproc`` follows it, so the flow ran on one
  thread for 21 minutes at the end of the sign-off. It now asks ``getconf _NPROCESSORS_ONLN``.

Second revision
---------------

- **Common-mode phase margin of -288.9 degrees.** With the offset store in the OTA, the loop bench's
  common-mode loop gain dipped and peaked near 10 kHz, where the 1 kH loop break resonates with the
  CMC node, and the unwrapped phase carried a whole turn from there to the 98 MHz crossover. The
  margins are now taken with the phase at crossover reduced modulo 360 into (-360, 0]. The
  common-mode margin then read 71.1 degrees at tt (68.6 degrees in the first circuit).
- **Model DNL up from 0.33 to 0.41 LSB at tt.** The ladders' end segments had been sized for the
  first circuit: the subtractor taps T2..T30 spanned 0.9 % more and the fine thresholds 1 % less,
  to match its RA gain of 3.967 and its reference path. With one capacitor a side the RA gain is
  3.98 and the reference weighs 0.2 % more than the input, so the coarse step and sixteen fine steps
  differed by 1.6 % (0.26 LSB at each range boundary). Both ladders are back to 32 equal segments,
  and the model's worst DNL over 30 draws at tt fell to 0.17 LSB.
- **Residue offset that follows the tap pair.** The model's block runs at tt still give range offsets
  from +4.3 mV in range 0 to -4.2 mV in range 7 at the RA output (0.11 LSB at the input), linear in
  the tap pair: the taps weigh about 0.2 % more than the input. It does not come from the ladder,
  whose taps the offsets are taken against, nor from the MIM model, which is linear. Its cause is
  not found yet. The model takes it range by range from its block runs.
- **PH2 against the loaded PH1B line.** The NOR of TRACK and PH1 closed the tap switches 0.11 to
  0.21 ns before the 1.15 pF PH1B line crossed mid-rail, so the bus switches' p halves still
  conducted. PH1 is now rebuilt from PH1B for the NOR, and the phases bench gives gaps of at least
  0.31 ns at every corner.
- **RA offset read before the store had converged.** The clean-clone sign-off at d0b7c8d gave the
  RA's output offset a sigma of 7.52 mV at ss_cold on the extraction (samples from -22.4 to
  +11.9 mV), against 0.92 mV on the schematic and about 1 mV at tt and ff_hot. The bench read the
  third conversion from a cold start, and at ss_cold on the extraction the store converges by about
  half each conversion: one sample read -12.6 mV at the third conversion, -2.1, -1.1 and -0.6 mV at
  the next three. The bench now reads the fifth. The model bench's residue runs, which settle from
  the nominal state, gave 0.87 mV there in the same run.
- **Start-up and flow over their time-outs in CI.** With about twenty ngspice runs on 8 cores the
  start-up run at ff_hot was not done after 60 minutes, nor the flow after 25. The converter's
  configuration now doubles every time-out.
- **CI at 707 core-minutes.** The clean-clone run at d0b7c8d spent 42,408 s of CPU. Three parts of
  it did work that another run could do for less:

  - Gear integration took about 45 % more time points than trapezoidal integration on the same
    slice (2,861 against 1,999 on a 5-conversion slice at ss_cold) and 30 % more time. Gear had
    been chosen when the Icarus shim printed "time reversal" at ss_cold under trapezoidal
    integration, with the logic's outputs 10 ps after their clock. With the outputs 300 ps after
    the clock, full 27-conversion slices under trapezoidal integration at tt, ss_cold and ff_hot
    printed no shim error, and their codes matched those of gear but for one code on a transition
    at ss_cold (1 against 0, both within the row). The model bench at ff_hot gave the same DNL
    (0.4817 LSB), INL 0.373 against 0.364 LSB and SNDR 43.15 against 43.16 dB, with 1,927 s of
    CPU against about 2,770 s under gear, and the settling bench 2.84 mV in both. Every
    configuration now uses trapezoidal integration.
  - The Cf fault reran the model bench at every corner (about 8,000 s of CPU) to fail model_inl.
    The settling bench already prints the residue of ranges 0, 7 and 1 against 4 (Vin - tap); the
    project's own row residue_error bounds its worst at 0.25 LSB, and the Cf fault now fails that
    row (0.64 LSB at tt with the fault, 0.054 LSB without).
- **Start-up run stopped at ff_hot.** From empty capacitors (``uic``) the start-up run at ff_hot
  stopped with "Timestep too small" at 846 ns under gear and at 946 ns under trapezoidal
  integration, each time about 1.2 ns after AMPS rose, while PA was rising. No node voltage there
  was out of the rails or oscillating, no comparator output sat near the logic's threshold, and
  ngspice named no node. At tt the same run took 11.6 Newton iterations a time point, against 4.2 in
  the ramp slices: 5.2 up to 700 ns and about 14 after it. Resizing the phase driver's two nfets of
  W = 6 um out of the kit's bin of 5 to 7 um (whose ff parameters at 85 C give a negative mobility
  and Pclm, which ngspice's model check reports when it is not switched off) changed nothing at tt.
  ``rshunt=1e12`` (1 Tohm from every node to ground, 1 pA at 1 V, far under the junction leakage of
  any node) let the ff_hot run finish in 661 s with 4.2 iterations a time point and the same
  conversions to valid codes (2), and the one at tt in 474 s instead of 1,213 s, also with 4.2 iterations a time point. It left a 5-conversion ramp slice at tt unchanged (1,957 time
  points against 1,963, the same codes). Every configuration now carries it. The node that lacked a
  DC path was not identified.
- **Sine on the extraction 1.2 to 1.7 dB under the model.** ``make sine`` on the extracted residue
  path gave 42.71, 42.48 and 42.34 dB at tt, ss_cold and ff_hot, against a model of 44.15, 44.20
  and 43.50 dB and an ideal quantizer near 44.2 dB, with 3 LSB of worst code error at ss_cold. At
  ss_cold the extraction under gear integration gave 42.68 dB, and the schematic residue path under
  trapezoidal integration 44.16 dB, so the loss comes with the layout. The bus lag rose from 0.38
  to 0.56 ns there. The model's block runs use the same extraction and do not show it, so the cause
  is dynamic and not found yet. At ss_cold the largest errors (2 and 3 LSB) fall on the samples
  where the input moves fastest, near mid-scale, with the sign of the slope (codes under the ideal
  while the input rises, over it while it falls), which points at the timing of the sampled charge
  rather than at a static error.
- **Flash taps read at the wrong instant.** Read when PT falls, the flash tap pairs were 1.5 LSB off
  their values late in AMP. On that edge the fine comparators leave their taps and the coarse
  comparators move onto theirs. The fine thresholds are stored earlier, when PTRB opens the inner
  resets, so the settling bench reads the pairs there, against their share of the reference.

Second revision of the residue path
-----------------------------------

The first circuit's subtractors carry two capacitors a side (Cs on the bus, Cr on the opposite
tap). Three of its figures trace back to Cr: the RA's noise gain of 11.6 takes the OTA's 2.7 mV
input offset to 31 mV at the RA output at ss_cold, the feedback factor of 0.086 gives a single pole
near 8 ns, and the charge of the Cr tap switches makes range offsets that follow the tap. The second
revision keeps one capacitor a side and stores the OTA's offset in the RA reset.

Subtractor
~~~~~~~~~~

Each half of subtractor j has one capacitor Cs (four 50 fF cap_mim_m3_1 units, 200 fF, top plate on
the inner node) and four switches.

.. list-table::
   :header-rows: 1

   * - Switch
     - Between
     - Phase
     - Device
   * - inner reset
     - inner node and VCMI
     - PH1E
     - nfet_01v8 W=1 L=0.15, as today
   * - bus switch
     - sampling bus half and outer plate
     - PH1, PH1B
     - transmission gate, nfet_01v8_lvt W=6 L=0.15 and pfet_01v8_lvt W=24 L=0.35
   * - tap switch
     - outer plate and its tap
     - PH2, PH2B
     - transmission gate, nfet_01v8_lvt W=4 L=0.15 and pfet_01v8_lvt W=12 L=0.35
   * - select
     - inner node and summing node
     - SEL_j
     - nfet_01v8 W=1 L=0.15, as today

The P half's outer plate goes to T(4j + 2) and the N half's to T(30 - 4j). In TRACK the outer plate
follows the bus and the inner node sits at VCMI. PH1E falls first (the sampling instant), then PH1
opens the bootstrapped switches and every bus switch, and after a gap PH2 joins each outer plate to
its tap until the end of AMP. With the Cf output plate at VCM in reset (below) and the summing node
back at VCMI in AMP, charge conservation on the summing node of the P side gives

   RESP = VCM + (Cs / Cf) (VINP - T(4j + 2)),

and the differential residue is 4 (Vin - (-525 + 150 j) mV), whatever the inner node's parasitic.
The Cr capacitors, their tap switches, the Cr short and the bus short go. A subtractor then holds
8 MOS and 8 MIM units (10 and 16 today). The subtractor ladder returns to 32 equal segments of
425 ohm (4 um long), since the Cr charge that the placed taps corrected is gone.

Phases
~~~~~~

PH2 and PH2B are new outputs of the phase driver. PH2 is the NOR of TRACK and a copy of PH1 taken
back from the loaded PH1B line, so it rises only after the bus switches are off, and falls as soon as
TRACK rises, ahead of PH1, which trails TRACK through its delay chain. A NOR of TRACK and PH1 itself
closed the tap switches 0.11 to 0.21 ns before the 1.15 pF PH1B line had crossed mid-rail, while
the bus switches' p halves still conducted. The order that every corner must keep:

.. list-table::
   :header-rows: 1

   * - Edge
     - Order
   * - rise 0 (AMP falls, TRACK rises)
     - PH2 falls, then PH1 rises. AMPS falls (SEL opens, Cf leaves the output) before PH1E rises.
   * - rise 1 (TRACK falls)
     - PH1E falls (sampling instant), PH1 falls, then PH2 rises
   * - fall 1 (AMP rises)
     - AMPR rises (resets open), then AMPS rises (SEL closes, Cf joins the output)

Each gap must be at least 0.2 ns at every corner, measured at mid-rail on the loaded phase lines.
The order of AMPS and PH2 at rise 0 does not matter, because the fine decision is already held.

Offset stored in the reset
~~~~~~~~~~~~~~~~~~~~~~~~~~

The OTA gains an auxiliary input. Two nfet_01v8_lvt devices (W=8 L=1) form a pair on a 30 uA tail
(three L=2 units of the OTA's NMOS sink on VBN_OTA), and each drain draws current from the top node
of one output branch (the drain of the PMOS load and the source of the PMOS cascode). Two fixed PMOS
units on VBCM return the pair's mean current to those nodes, so the CMFB keeps its operating point.
The gate of the auxiliary device on the branch that drives OUTP is AUXP, and on the OUTN branch
AUXN. A higher AUXP draws more current from the OUTP branch and lowers OUTP.

A new leaf cell, ``offset_store``, holds two transmission gates (nfet_01v8_lvt W=2 L=0.15 and
pfet_01v8_lvt W=4 L=0.35, about 5 kohm at ss_cold) that join OUTP to AUXP and OUTN to AUXN while
PH1E is high, one hold capacitor per side (two MIM units, about 100 fF, to VSS), and an output
short. The short (nfet_01v8_lvt W=8 L=0.15 and pfet_01v8_lvt W=16 L=0.35) joins OUTP and OUTN while
both AMPS and PH1E are low, through a NOR gate in the cell. At the start of a conversion it clears
the last residue from the outputs in the 1.2 ns between the fall of AMPS and the rise of PH1E, so
that the store settles from about zero to Vo instead of slewing from a full-scale residue.

The feedback cell changes so that the OTA's output is free in reset:

- The output short and the output-to-VCM switches go.
- Cf's output plate is joined to VCM in reset (AMPR low) by a transmission gate, and to the RA output
  in AMP (AMPS high) by another (nfet_01v8_lvt W=2 L=0.15 and pfet_01v8_lvt W=4 L=0.35, about 1 kohm
  in series with 50 fF).
- The summing nodes are reset to VCMI on AMPR as today.

While PH1E is high the summing nodes sit at VCMI, so the main pair sees only its own offset Vos,
and the auxiliary loop drives the outputs to Vo = (gm_main / gm_aux) Vos, about 8 x 2.7 mV = 22 mV
differential. The aux gates store Vo when PH1E falls at the sampling instant, while the summing nodes are still on VCMI and Cf
is still on VCM. In AMP the auxiliary pair keeps cancelling the main pair's offset current, so the
virtual ground returns to VCMI and Cf sees no offset. The output common mode is held by the SC CMFB
throughout, refreshed in reset as today. The auxiliary gates sit at the output common mode, VCM =
0.9 V, so their sources are near 0.45 V and the tail keeps its headroom at 1.62 V.

Estimated figures (hand calculation, to be replaced by runs):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Estimate
   * - main pair gm, a side (290 uA tail)
     - about 2.3 mS
   * - auxiliary pair gm, a side (15 uA)
     - about 0.3 mS, so gm_main / gm_aux is about 8
   * - auxiliary loop time constant (about 0.55 pF on each output)
     - about 1.9 ns, with the hold gate's pole (5 kohm and 145 fF) well above the loop's crossover
   * - time in the store
     - about 23 ns at 10 MS/s and 15 ns at 15 MS/s, from about zero after the output short
   * - auxiliary pair offset, referred to the main input
     - about 2.5 mV / 8 = 0.3 mV sigma
   * - hold switch charge (0.13 fC a side on 100 fF), referred to the main input
     - 1.3 mV common mode on the aux gates, under 0.05 mV differential
   * - kT/C of the hold capacitors, referred to the main input
     - 0.2 mV / 8 = 0.025 mV rms
   * - RA output offset sigma (noise gain 7.6), with the summing-node reset charge
     - about 3 mV, against a target of 7.5 mV (0.2 LSB at the input)

Numbers that the plan asks for
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Summing node in AMP: Cs + Cf + Cp = 200 + 50 + 130 fF, feedback factor 0.13, noise gain 7.6.
- Inner node float between PH2 and SEL: VCMI + (T - Vin) Cs / (Cs + Cpi), with Cpi about 8 fF
  (switch junctions and the MIM top plate's wire). An unselected subtractor with the input at the far
  end of the range reaches about -0.03 V or 1.13 V. The inner reset and select junctions then stay
  under 0.1 V of forward bias. The select switch of an unselected subtractor sees up to 0.6 V
  across it with its gate at VSS during AMP. At ff_hot its subthreshold current, if it reaches 1 nA,
  moves the summing node's charge by 0.05 fC in 50 ns, 1 mV at the RA output. A run prints the
  worst junction voltage and the charge that unselected switches move.
- Bus switch: 0.87 kohm at mid-scale and 0.32 kohm at the ends at ss_cold. The third harmonic from
  its variation is about omega dR Cs / 4, so dR (the mid-scale resistance less the mean of its end
  values) must stay well under 1.9 kohm for -55 dBc at 3 MHz.
- Sampling bus: 8 x (200 fF + about 25 fF of outer-plate and switch parasitics) + 20 fF of wire,
  about 1.8 pF a side. The bootstrapped switch (nfet_01v8 W=8) is resized so that the bus time
  constant (switch, source resistance and bus) stays at most 1 ns at ss_cold with the new bank.
- Ladder in the loop: in AMP the selected Cs sees its tap switch (about 1 kohm) and the ladder's
  Thevenin resistance (1.4 kohm at pairs 2/30 and 14/18, 3.0 kohm at 6/26 and 10/22) in series, which
  adds a zero near 1 ns to a closed-loop time constant near 5.7 ns. The tap switch is weakest at
  taps 14 and 18 at ss_cold, so the loop and settling benches run range 3 (pair 14/18) beside the
  ranges that they run today, and range 1 (pair 6/26), where the ladder's resistance is highest.
- PH2 kick: each tap carries the P plate of one subtractor and the N plate of its mirror, so the step
  is 2 Co (T - VCM), independent of the input, with Co the outer plate's capacitance to everything
  but the floating inner node (about 25 fF plus the series Cs of the floating node). At taps 2 and
  30 that is about 10 to 15 fC. No comparator uses this ladder, so its deadline is the fine strobe,
  where each tap must be back within 0.1 LSB.
- Phase driver: PH2 and PH2B with break-before-make against PH1 and AMP at every corner (table
  above).
