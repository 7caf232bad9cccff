Crossed corners
===============

The sign-off corners move process, supply, temperature and resistor and capacitor spread together
(tt, ss_cold at 1.62 V and -20 C, ff_hot at 1.98 V and 85 C). A block can fail where they pull
apart, so we run each block's shortest bench once at the crossings that the specification's ranges
allow. ``make crossed`` runs them from ``benches/crossed.toml``, which reuses the cells, simulator
options, benches and parameters (VREFP 1.2 V, VREFN 0.6 V, VCM 0.9 V) of ``signoff/adc.toml``.
CI does not run it.

Every figure here comes from schematics. The settling bench simulated the schematic of the residue
path before its layout was drawn, without estimated wire loads. The loop bench holds the real
subtractor bank, select drivers and fine flash (31 comparators) on the residue amplifier. The
offset row was run again after the comparator's reset got its own phase (below). The other rows
come from the revision before that change and before the flashes got a ladder of their own, and
were not run again.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Reason
   * - ss_1v62_hot
     - ss
     - 1.62 V
     - 85 C
     - high
     - slowest settling
   * - ss_1v98_cold
     - ss
     - 1.98 V
     - -20 C
     - high
     - slow devices at the highest supply
   * - ff_1v62_hot
     - ff
     - 1.62 V
     - 85 C
     - low
     - fast devices at the lowest supply
   * - ss_rc_low
     - ss
     - 1.8 V
     - 27 C
     - low
     - slow devices with fast RC
   * - ff_rc_high
     - ff
     - 1.8 V
     - 27 C
     - high
     - fast devices with slow RC
   * - sf_1v62_cold
     - sf
     - 1.62 V
     - -20 C
     - typical
     - transmission gates and the latch
   * - fs_1v62_cold
     - fs
     - 1.62 V
     - -20 C
     - typical
     - transmission gates and the latch

Results
-------

The limits are the specification's where one applies (settling, phase margins, the 5 mV offset)
and otherwise the first-cut targets of the architecture's block table. The bootstrap's oxide
limit is the lower of the corner's supply and 1.95 V, the range over which the kit's models of a
1.8 V device hold (SkyWater SKY130 PDK documentation, "Device Details", section "1.8V NMOS FET").
The offset rows here come from runs without mismatch. Every figure met its limit except the
OTA's DC gain, in bold below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_1v62_hot
     - ss_1v98_cold
     - ff_1v62_hot
     - ss_rc_low
     - ff_rc_high
     - sf_1v62_cold
     - fs_1v62_cold
   * - settling error (mV)
     - <= 10
     - 4.244
     - 1.300
     - 3.026
     - 1.363
     - 0.803
     - 0.260
     - 0.987
   * - residue error, range 0 (LSB)
     - none
     - -0.016
     - -0.276
     - -0.074
     - -0.193
     - -0.153
     - -0.173
     - -0.039
   * - residue error, range 7 (LSB)
     - none
     - -0.090
     - +0.282
     - +0.078
     - +0.200
     - +0.155
     - +0.181
     - +0.046
   * - phase margin (deg)
     - >= 60
     - 112.4
     - 98.1
     - 95.1
     - 96.0
     - 97.2
     - 100.5
     - 103.7
   * - common-mode phase margin (deg)
     - >= 60
     - 70.9
     - 67.2
     - 69.2
     - 68.8
     - 67.7
     - 66.5
     - 67.7
   * - OTA DC gain (dB)
     - >= 66
     - **63.4**
     - 68.7
     - **61.7**
     - **65.4**
     - 66.3
     - 66.6
     - 66.9
   * - output common mode, operating point / settled transient (V)
     - none
     - 0.881 / 0.889
     - 0.888 / 0.892
     - 0.904 / 0.908
     - 0.899 / 0.905
     - 0.888 / 0.891
     - 0.877 / 0.881
     - 0.900 / 0.907
   * - offset, pairs 31 / 1 / 16 (mV)
     - within +-5
     - -0.12 / +0.02 / -0.02
     - -0.21 / +0.16 / -0.02
     - +0.21 / -0.35 / -0.07
     - +0.02 / -0.12 / -0.02
     - +0.02 / -0.07 / -0.02
     - -0.12 / +0.07 / -0.02
     - -0.07 / +0.07 / -0.02
   * - comparator decision at 1 mV (ns)
     - <= 3
     - 0.908
     - 0.445
     - 0.569
     - 0.553
     - 0.476
     - 0.671
     - 0.689
   * - comparator wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator attenuation
     - >= 0.75
     - 0.847
     - 0.840
     - 0.812
     - 0.815
     - 0.838
     - 0.851
     - 0.823
   * - preamplifier gain
     - >= 5
     - 7.30
     - 8.65
     - 6.12
     - 6.22
     - 8.45
     - 7.68
     - 7.81
   * - comparator current (uA)
     - <= 30
     - 20.6
     - 21.9
     - 20.5
     - 21.7
     - 20.5
     - 20.3
     - 20.8
   * - comparator signal load (fF)
     - <= 15
     - 11.2
     - 11.0
     - 10.6
     - 10.5
     - 11.2
     - 10.7
     - 11.0
   * - bootstrap largest VGS / VGD (V)
     - see above
     - 1.537 / 1.534
     - 1.880 / 1.876
     - 1.503 / 1.502
     - 1.677 / 1.674
     - 1.707 / 1.704
     - 1.525 / 1.522
     - 1.524 / 1.522
   * - bootstrap oxide limit (V)
     - 
     - 1.620
     - 1.950
     - 1.620
     - 1.800
     - 1.800
     - 1.620
     - 1.620
   * - bootstrap on-resistance (ohm)
     - <= 200
     - 190.6
     - 114.9
     - 145.7
     - 144.2
     - 108.2
     - 128.4
     - 141.7
   * - bus time constant (ns)
     - <= 1
     - 0.568
     - 0.421
     - 0.361
     - 0.362
     - 0.409
     - 0.389
     - 0.411

We note the following:

- The OTA's DC gain misses the architecture's 66 dB target at three crossings, and most at
  ff_1v62_hot (61.7 dB). At a feedback factor near 0.1 that is a static gain error of about 0.8 %,
  over the 0.5 % of the residue gain budget. No locked row holds the DC gain, and the settling
  figure does not see a static error. Longer output cascodes or gain boosting in the OTA would
  restore it.
- ss_1v62_hot is the slowest settling, at 4.2 mV against 10 mV.
- The residue error of ranges 0 and 7 reaches -0.28 and +0.28 LSB at ss_1v98_cold, with the sign
  that pulls transitions toward mid-scale.
- The differential phase margin rises at the slow crossings (112 deg at ss_1v62_hot), together
  with the OTA's unity-gain frequency. We attribute this, without a separate run, to the fine
  flash's input switches, which conduct less at low supply and so hide part of the flash's
  capacitance above the loop's crossover.

Comparator offset and the order of its edges
--------------------------------------------

The fine comparator stores no tap kick only because its high-Vt reset switches open before its
tap switches on the same PHREF edge. If the order reverses, the tap switches' charge on the outer
plates is stored, and the offset follows the tap: pairs 31 and 1 show offsets of opposite sign.
We call an offset tap-following where pairs 31 and 1 have opposite signs beyond 0.5 mV with no
mismatch. The offset bench runs with 0.2 ns phase edges unless stated, and ``--at
phase_edge=1n`` slows every edge of its PHREF, PHSIG and strobe lines while keeping PHSIG 0.3 ns
after PHREF.

.. list-table:: Offset without mismatch, reset on the PHREFB edge (mV)
   :header-rows: 1

   * - Corner
     - Phase edges
     - Pair 31
     - Pair 1
     - Pair 16
     - Tap-following
   * - tt
     - 0.2 ns
     - +0.30
     - -0.40
     - -0.02
     - no
   * - ss_cold
     - 0.2 ns
     - +0.02
     - -0.02
     - -0.02
     - no
   * - ff_hot
     - 0.2 ns
     - **+1.57**
     - **-1.85**
     - -0.12
     - **yes**
   * - tt
     - 0.6 ns
     - **+0.82**
     - **-0.87**
     - -0.02
     - **yes**
   * - tt
     - 1 ns
     - **+1.34**
     - **-1.43**
     - -0.02
     - **yes**
   * - ss_cold
     - 1 ns
     - -0.02
     - -0.02
     - -0.02
     - no
   * - ff_hot
     - 1 ns
     - **+7.66**
     - **-7.76**
     - -0.07
     - **yes, over 5 mV**

The table above was run with the reset on the PHREFB edge, as the first circuit had it. The
crossings then stayed within 0.6 mV, and ff_1v62_hot (+0.49 and -0.59 mV) was the only one at the
edge of the criterion. So the order of the edges did not hold. At ff_hot it
failed with the bench's own 0.2 ns edges, and with 1 ns edges it put 7.7 mV on pairs 31 and 1,
over the specification's 5 mV by itself. The phase lines that cross the flash (50 fF of wire and
31 comparators) took 0.9 ns per edge in the phase driver's first design (design notes, "Phase
driver"), so the slowed run is the realistic one.

The fix
~~~~~~~

The comparator's reset gates now take their own phase (PHRSTB). The phase driver takes it from
before two 1.2 ns chains that now delay PT and PA, so the reset opens about 1.2 ns before the tap
switches on every edge, as the subtractor's PH1E leads PH1. The offset bench drives the reset 1 ns
ahead of PHREFB.

.. list-table:: Offset with the reset on its own phase, no mismatch (mV)
   :header-rows: 1

   * - Corner
     - Phase edges
     - Pair 31
     - Pair 1
     - Pair 16
   * - ff_hot
     - 0.2 ns
     - -0.07
     - -0.21
     - -0.12
   * - ff_hot
     - 1 ns
     - +0.21
     - -0.30
     - -0.07
   * - tt
     - 1 ns
     - +0.12
     - -0.16
     - -0.02

No corner is tap-following now, even with 1 ns edges, and no crossing exceeds 0.35 mV (results
table). Over 30 mismatch samples at ff_hot the sigma of pair 31 is 1.61 mV.

Offset with mismatch
~~~~~~~~~~~~~~~~~~~~

Ten fixed-seed mismatch samples a corner (``--samples 10``) give these sigmas against the
specification's 5 mV. They were run before the reset got its own phase.

.. list-table:: Offset sigma over 10 mismatch samples (mV), limit 5 mV, with the reset switches at W=0.42 um
   :header-rows: 1

   * - Corner
     - Pair 31
     - Pair 1
     - Pair 16
     - Pair 31, lowest and highest sample
   * - ss_cold
     - **5.55**
     - 2.97
     - 2.53
     - -10.01 / +6.21
   * - ff_hot
     - 1.27
     - 1.33
     - 2.23
     - -0.91 / +3.26
   * - ss_1v62_hot
     - 1.02
     - 1.12
     - 1.83
     - -1.80 / +1.05
   * - ss_1v98_cold
     - 0.88
     - 0.93
     - 1.60
     - -1.66 / +1.43
   * - ff_1v62_hot
     - 1.18
     - 1.33
     - 2.25
     - -1.85 / +2.13
   * - ss_rc_low
     - 1.23
     - 1.33
     - 2.23
     - -1.99 / +2.37
   * - ff_rc_high
     - 0.87
     - 0.93
     - 1.62
     - -1.43 / +1.52
   * - sf_1v62_cold
     - **5.05**
     - 2.31
     - 2.35
     - -8.79 / +6.96
   * - fs_1v62_cold
     - 0.97
     - 1.03
     - 1.76
     - -1.76 / +1.62

Pair 31 missed the 5 mV sigma at ss_cold (5.55 mV, samples from -10.0 to +6.2 mV) and at
sf_1v62_cold (5.05 mV). Pairs 1 and 16 roughly doubled there too, while every other corner stayed
near the 1.34 mV that the sign-off run measures at tt over 30 samples. Both failing corners have
slow nFETs at 1.62 V and -20 C. It was not the order of the edges: on the copy with a separate
reset line, moving the reset 1 ns ahead left sample 6 at ss_cold unchanged (-5.27 mV either way).
The high-Vt reset switches of the auto-zero were the cause. With their source near 0.98 V at
ss_cold they did not finish the reset within PHREF, and at W=1 instead of 0.42 um they do. Over
the same 10 samples (``signoff sim signoff/adc.toml offset --corner ss_cold --samples 10``) pair 31
now gives 2.54 mV at ss_cold, 1.04 mV at tt and 1.25 mV at ff_hot. The sf_1v62_cold crossing was
not rerun.

Running
-------

``make crossed`` runs at most three ngspice processes at a time and keeps each run's log in
``build/crossed`` only once the run has finished, so an interrupted run resumes with what is
missing. It prints every row's verdict and the bootstrap's oxide check, and fails if any of them
failed. The runs with mismatch and with slower edges are started by hand:

- ``signoff sim benches/crossed.toml offset --corner CORNER --samples 10 -j 1``, and the same
  with ``signoff/adc.toml`` at ss_cold and ff_hot;
- ``signoff sim signoff/adc.toml offset --corner CORNER --samples 0 --at phase_edge=1n``.
