Latch study
===========

This study sizes the latch cell against the rows that pull against each other: the offset sigma and its 3 sigma band, the energy per decision and tau. Every figure comes from the extracted cell unless a table says otherwise, and each table names the run that made it. The benches are the ones that ``signoff/latch.toml`` runs in CI.

Benches
-------

The ``offset`` bench (``benches/offset.sp``) finds the input-referred offset by a noise-free bisection on PREA - PREB. It decides at both ends of a ±40 mV bracket and halves the bracket 13 times, which leaves a step of 9.8 µV. Where both ends give the same winner, it widens the bracket to ±160 mV and then to ±640 mV, with two more steps each time, so that every search ends at the same step. Each decision releases the latch after 200 ps of precharge and stops once A and B stand half the supply apart, which regeneration cannot undo, or at 4 ns at the latest. The bench alters the two rail sources in place, so the whole search runs in one ngspice run and a Monte Carlo sample keeps its mismatch. Where even the ±640 mV bracket gives one winner, or a step gives no decision, the bench prints no ``offset_mv``, and that sample has no value. ``benches/load_shift.sp`` uses the same search.

The bench's first form, kept as ``benches/offset_full.sp``, searched ±300 mV in 20 steps and read QA - QB at the end of each 4 ns evaluation. ``make offset-compare`` runs both forms on seeds 1 to 30 of the extracted cell at tt, side by side on eight cores. At commit 46795ea the new form took 1.90 CPU seconds a sample against 14.79 s, 7.8 times less, and the two agreed within 4.98 µV on every sample (seed 25), inside the 10 µV that the comparison holds them to.

The ``energy`` bench (``benches/energy.sp``) runs 16 cycles of 62.5 ns with CLK high for 4 ns in each and the input alternating between +1 mV and -1 mV. It integrates the power from VDD and from the two precharge rails over the whole cycles, adds the charge that flows into CLK from the start of each rising edge to the start of its fall times VDD, and divides by the 16 decisions. It prints the three parts and their sum.

The bench reads its maximum step from the parameter ``max_step``, which is 10 ps in CI, and ``signoff sim signoff/latch.toml energy --at max_step=2p`` runs it at 2 ps. After each clock corner, ngspice takes 1.5 steps to regain its full step and then runs through the flat phase in equal steps. Where the rest of the phase is a whole number of steps, as for the phases of 58.475 ns and 3.975 ns at 2 ps and at 10 ps, rounding over thousands of steps leaves the last one attoseconds short of the next corner, and the step of attoseconds to that corner stops ngspice with "Timestep too small". The source ``Vbreaks`` therefore adds breakpoints at 3.000025 ns and 30.000025 ns into every cycle, 25 fs off the grid of the clock's corners, which leaves at least 25 fs before each corner at any step in whole tenths of a picosecond. It drives a node of its own and changes no waveform that the bench measures. At 21 ps it moves the figure at tt from 109.4364 fJ (``signoff sim signoff/latch.toml energy --corner tt`` at commit 479165a) to 109.4357 fJ.

``make energy-step`` runs the bench on the extracted latch at the CI step and at 2 ps at the five corners, two runs at a time, through ``python -m maglatchlib.energy_step``. It prints both figures of each corner with their difference and CPU time, and fails when a corner differs by 0.5 % or more or a run gives no figure. At 21 ps, the step before, the bench read below the 2 ps run at every corner and by more than 0.5 % at ff_cold and ff_hot. CI therefore runs at 10 ps, which holds every corner within the limit for twice the CPU time of 21 ps. The first table comes from ``make energy-step`` at commit ee05406, on the sizes of attempt 7, which took 11 min 37 s on two cores. The 21 ps columns come from ``python -m maglatchlib.energy_step build/extracted/latch.spice --fine 21p`` at the same commit, whose figures equal those of ``signoff sim signoff/latch.toml energy --at max_step=21p`` to seven digits.

.. list-table:: Energy per decision in fJ at three maximum steps, with the difference from 2 ps and the CPU seconds of each run
   :header-rows: 1

   * - Corner
     - 10 ps (CI)
     - 2 ps
     - 10 ps against 2 ps
     - 21 ps
     - 21 ps against 2 ps
     - CPU s at 10 ps
     - CPU s at 2 ps
     - CPU s at 21 ps
   * - tt
     - 109.776
     - 109.887
     - -0.101 %
     - 109.436
     - -0.411 %
     - 42.0
     - 203.5
     - 20.6
   * - ss_cold
     - 98.844
     - 98.882
     - -0.038 %
     - 98.736
     - -0.148 %
     - 45.4
     - 203.4
     - 22.0
   * - ss_hot
     - 113.426
     - 113.512
     - -0.076 %
     - 113.164
     - -0.307 %
     - 40.8
     - 202.1
     - 21.2
   * - ff_cold
     - 109.642
     - 109.806
     - -0.150 %
     - 109.022
     - -0.714 %
     - 41.5
     - 201.7
     - 21.6
   * - ff_hot
     - 127.939
     - 128.155
     - -0.168 %
     - 127.059
     - -0.855 %
     - 40.6
     - 205.5
     - 20.6

On the chosen size, ``make energy-step`` at commit 8a9dcb6 took 12 min 21 s with two runs at a time, while other runs shared the machine. Its largest difference is -0.286 %, at ff_cold.

.. list-table:: Energy per decision in fJ of the chosen size at the CI step and at 2 ps, ``make energy-step`` at commit 8a9dcb6
   :header-rows: 1

   * - Corner
     - 10 ps (CI)
     - 2 ps
     - 10 ps against 2 ps
   * - tt
     - 137.245
     - 137.455
     - -0.153 %
   * - ss_cold
     - 121.997
     - 122.049
     - -0.042 %
   * - ss_hot
     - 142.296
     - 142.454
     - -0.111 %
   * - ff_cold
     - 137.071
     - 137.464
     - -0.286 %
   * - ff_hot
     - 162.282
     - 162.742
     - -0.283 %

.. list-table:: Checks of the benches, from ``make test``
   :header-rows: 1
   :widths: 36 64

   * - Test
     - What it holds
   * - ``tests/test_offset.py``
     - A behavioural latch with a known offset of either sign is found within half a step, inside the ±40 mV bracket and just past ±40 and ±160 mV, where the bracket widens. An offset just past ±640 mV, and undecided steps, give no value. On the schematic at tt, every decision stops early, an extra 20 mV in series with PREA moves the offset by -20 mV within 0.01 mV in both signs, and seeds 1 to 3 agree with the full-length search within 0.01 mV.
   * - ``tests/test_offset_compare.py``
     - The comparison picks the largest difference in either order of samples, fails a difference of 10.1 µV and passes 9.9 µV, and fails a sample without a value and a missing netlist.
   * - ``tests/test_energy.py``
     - A network of one capacitor and three resistors in place of the latch reads back C·VDD² and VDD²/R·62.5 ns within 1 %, and five faults planted in a copy of the bench (a doubled part, a swapped sign, a wrong clock window, half the cycles, a wrong divisor) each fail.
   * - ``tests/test_energy.py``, hand calculation
     - At tt on the schematic, a separate deck measures the capacitances that switch in a decision, and the test computes the switched energy from them with the formulas of a hand calculation. On the chosen size at commit 8a9dcb6 it gives 79.4 fJ against the bench's 99.7 fJ, a ratio of 0.80. The hand calculation leaves out crowbar current and leakage, so it lies below the bench. The test holds the ratio between 0.55 and 1.0, which a bench figure doubled or halved would leave.
   * - ``tests/test_energy_step.py``
     - The comparison fails a difference of 0.501 % and passes 0.499 % in both senses, picks the corner furthest off in either order, and fails a run with no figure, a garbled or doubled one, or fewer time points than its step asks for. On the network of ``tests/test_energy.py`` the bench reads the hand value within 1 % at 10 ps and at 2 ps, and its least step is 40 fs at 2, 10 and 21 ps, where without ``Vbreaks`` it takes a step of 0.1 as at 2 ps. On the schematic latch at tt, a breakpoint 1 as before the clock's first corner stops ngspice with "Timestep too small", and one 1 fs before it does not.

tau comes from the ``regen`` bench, which ``doc/latch.rst`` describes. ``doc/hand_model.rst`` holds the thesis's regeneration model against the extracted cell of the chosen size.

Offset by mismatch group
------------------------

``python -m maglatchlib.offset_split NETLIST --samples N`` runs the offset bench on seeds 1 to N with the kit's mismatch constants, once with all of them and once with each group alone, the others set to zero. The groups are the threshold of the NMOS devices, the threshold of the PMOS devices, the length and the width of both, and the mobility of both. A group's share is its variance over the variance of the full run. The group runs draw their own samples, so the shares add up to 100 % only within the sampling error, which is about ±26 % of each variance at 30 samples.

.. list-table:: Offset sigma by group, tt, extracted netlists, ``python -m maglatchlib.offset_split``
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Group
     - First cell, 30 samples
     - Share
     - Attempt 3, 100 samples
     - Share
   * - all groups
     - 4.08 mV
     - 100 %
     - 3.79 mV
     - 100 %
   * - NMOS threshold
     - 3.50 mV
     - 74 %
     - 5.05 mV
     - 177 %
   * - PMOS threshold
     - 0.56 mV
     - 2 %
     - 0.88 mV
     - 5.4 %
   * - length
     - 0.82 mV
     - 4 %
     - 0.94 mV
     - 6.2 %
   * - width
     - 0.19 mV
     - 0.2 %
     - 0.16 mV
     - 0.2 %
   * - mobility
     - 0.50 mV
     - 1.5 %
     - 0.60 mV
     - 2.5 %
   * - sum of shares
     -
     - 81 %
     -
     - 191 %

The NMOS threshold carries nearly all of the offset in both cells, and the PMOS pair very little, although its area alone would give 4.9 mV at the first cell's size. The PMOS pair only turns on once the NMOS pair has grown the difference several times over, so its mismatch is divided by that gain. The length term stays near 1 mV because the extracted netlist draws each finger as its own device, so the kit's 2 nm length mismatch per device averages over four fingers. The PMOS pair is therefore free to grow for speed, and the NMOS pair's area sets the offset.

At attempt 3 the shares add up to 191 %, and the NMOS threshold alone reads a larger sigma than all groups together. Independent terms that add cannot do that, and the sampling error of 100 samples, about ±14 % of a sigma, covers only part of it. A second simulation checks the response at one point (``tests/test_offset_split.py``). On the schematic at tt, a 5 mV source in series with MN1's gate moves the offset by 4.19 mV with no mismatch, 4.21 mV with all groups and 4.18 mV with the NMOS threshold alone, on seed 3. The response is therefore linear and additive for the pair, and the difference lies in the draws. With that gain of 0.84, the Pelgrom estimate of the pair's threshold term, 3.9 mV·µm × √2 / √(6.4 µm × 0.18 µm) × 0.84, is 4.3 mV, between the two figures. At the first cell's size the same estimate with a gain of 1 is 4.5 mV, against 3.50 mV from its 30 samples. The cause is not found. It matters for the offset row, since a true sigma of 4.3 to 4.5 mV would leave less margin below 5 mV than the full runs suggest.

Node wiring
-----------

The first round left each node with 11.8 fF of wiring, 6.3 fF of it between A and B. A capacitance between the nodes counts twice in the differential mode that regenerates, and the two nodes swing apart in every decision, so it costs energy twice as well. The second round redraws the wiring of the pair rows with the sizes of attempt 3 and no change to the cell's outline.

To find where the coupling came from, a scratch run, not kept in the repository, took a flat copy of the extracted layout, removed its vias and cut 100 nm slots in Metal3, so that each part of A and of B became a net of its own, and ran Magic with signoff's extraction script for the capacitance between each pair of parts. The cut copies read 6.07 and 2.84 fF in all, against 6.28 and 3.00 fF uncut. Magic's sidewall coupling falls off as one over the spacing within an 8 µm halo, so Metal3 columns 0.3 to 1.4 µm apart weigh more than their spacing suggests, and a grounded wire between A and B at these spacings would add more to each node than it takes from the coupling.

.. list-table:: Coupling between A and B by part, in fF
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Before
     - After
   * - Metal3 drops and riser columns in both pair rows, with the pad landings
     - 2.55
     - 0.93
   * - Metal3 risers between the rows
     - 0.76
     - 0.30
   * - node tracks of both pair rows
     - 0.89
     - 0.51
   * - the two links, against each other and against the tracks and other parts
     - 0.85
     - 0.48
   * - gate poly and pads of the two nodes
     - 0.35
     - 0.23
   * - drain strips against gates and tracks of the other node
     - 0.26
     - 0.27
   * - the rest
     - 0.41
     - 0.12

Four changes to the drawing give the cut.

* Every finger pair of both rows is contacted over its outer gate (``cross_pair(outer_pads=True)``), so that a whole finger pair, 1.12 µm in the NMOS row, stands between the drops of A and B in each half, where they used to stand on neighbouring gates 560 nm apart.
* Each Metal2 node track runs only between its own taps, and each drain strip stops at its own track (``cross_pair(short_tracks=True)``).
* The two links over the NMOS pair sit 400 and 1000 nm above its active area, 400 nm apart. Of the heights tried, these left A and B closest in their capacitance to every other net.
* The buffers and the precharge switch of each half tie to the outer node's riser, so that their stubs no longer cross the inner one. The drawn half now holds B's buffers and switch.

.. list-table:: Wiring capacitance from the extracted netlist, in fF, before (commit b2f0aad) and after (commit 772f147)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Capacitance
     - A before
     - B before
     - A after
     - B after
   * - to the other node
     - 6.28
     - 6.28
     - 3.00
     - 3.00
   * - to VDD
     - 2.03
     - 2.03
     - 1.83
     - 1.81
   * - to F
     - 1.39
     - 1.39
     - 1.21
     - 1.22
   * - to VSS
     - 1.14
     - 1.13
     - 1.12
     - 1.12
   * - to its own buffer's output
     - 0.47
     - 0.47
     - 0.93
     - 0.93
   * - to the other buffer's output
     - 0.22
     - 0.22
     - 0.00
     - 0.00
   * - all wiring on the node
     - 11.83
     - 11.81
     - 8.40
     - 8.39

Neither aim of the round is met: the coupling is 3.0 fF against the aim of under 1 fF, and each node carries 8.4 fF against the aim of under 6 fF. About 0.9 fF of the coupling that remains lies in the Metal3 drop and riser columns through both rows, 0.3 fF in the risers between the rows and 0.5 fF in the two tracks of each row, 410 nm apart. A node's capacitance to its own buffer's output doubled, since the outer riser now runs beside that buffer's output riser. Every capacitance of A lies within 1 % of B's, and the cell's systematic offset (``offset_unloaded_mv`` of the ``load_shift`` bench) moved from -0.270 to -0.297 mV at attempt 5. That stays above the 0.1 mV target, since the links, the only part that is not mirrored, still leave A with 0.011 fF more to VDD and 0.008 fF less to F than B.

With the sizes of attempt 3, the cut takes tau down by 13 to 14 % at every corner, to 47.7 ps at ss_cold, and the energy at ff_hot from 152.1 to 142.3 fJ (attempt 5 below).

Sizing attempts
---------------

Each attempt changes ``LatchSizes`` in ``maglatchlib/cells/latch.py`` and the same sizes in ``xschem/latch.sch``, and is then built and signed off whole with ``signoff run signoff/latch.toml``. Attempt 0 is the first cell at commit 843cd90. Attempts 1 to 3 used the generator of commit fb718ab and attempt 4 that of commit 398842f, whose latch generator is the same. Attempts 5 to 9 use the generator of commit 772f147, which cuts the node wiring (the section above). Attempt 5 is commit 69c88e0 and attempt 7 commit 3eeeb15, each signed off whole. Attempts 6, 8 and 9 ran the drc, lvs, pex and spec checks (``signoff run signoff/latch.toml --only drc,lvs,pex,spec``) with their sizes applied to that generator and the schematic. Attempts 10 to 12 form the third round, on the generator of commit 479165a. Each is a commit of its own, 38df789, 7803880 and 2c26f08, signed off whole with ``signoff run signoff/latch.toml`` in a clean worktree of that commit. The precharge switches stay at 0.5 / 0.13 µm throughout. DRC, LVS and extraction pass in every attempt.

.. list-table:: Sizes, W / L in µm with four fingers per pair device and two in the foot
   :header-rows: 1
   :widths: 12 18 18 14 18 20

   * - Attempt
     - NMOS pair
     - PMOS pair
     - Foot
     - Buffers, n and p
     - Aim
   * - 0
     - 8.32 / 0.18
     - 2 / 0.2
     - 3 / 0.13
     - 0.3 and 0.6 / 0.13
     - the first cell
   * - 1
     - 8.32 / 0.18
     - 2 / 0.13
     - 1 / 0.13
     - 0.3 and 0.6 / 0.13
     - energy first: a small foot, paid back by a shorter PMOS
   * - 2
     - 6.4 / 0.18
     - 4 / 0.13
     - 2 / 0.13
     - 0.3 and 0.6 / 0.13
     - tau at ss_cold through the PMOS pair, less NMOS area
   * - 3
     - 6.4 / 0.18
     - 4.4 / 0.13
     - 2 / 0.13
     - 0.3 and 0.3 / 0.13
     - more PMOS margin, weaker buffer PMOS
   * - 4
     - 5.6 / 0.18
     - 4.4 / 0.13
     - 1.6 / 0.13
     - 0.3 and 0.3 / 0.13
     - energy toward the offset limit
   * - 5
     - 6.4 / 0.18
     - 4.4 / 0.13
     - 2 / 0.13
     - 0.3 and 0.3 / 0.13
     - attempt 3 with the cut node wiring
   * - 6
     - 6.4 / 0.18
     - 4.4 / 0.13
     - 1 / 0.13
     - 0.3 and 0.3 / 0.13
     - the margin on tau spent on a smaller foot
   * - 7
     - 6.4 / 0.18
     - 4.4 / 0.13
     - 0.7 / 0.13
     - 0.3 and 0.3 / 0.13
     - a smaller foot still
   * - 8
     - 4.8 / 0.18
     - 4.4 / 0.13
     - 0.7 / 0.13
     - 0.3 and 0.3 / 0.13
     - energy toward the offset limit
   * - 9
     - 5.6 / 0.18
     - 4.4 / 0.13
     - 0.7 / 0.13
     - 0.3 and 0.3 / 0.13
     - between attempts 7 and 8
   * - 10
     - 8.32 / 0.18
     - 5.6 / 0.13
     - 0.9 / 0.13
     - 0.3 and 0.3 / 0.13
     - attempt 7's pair and foot scaled by 1.3, for the noise and offset rows
   * - 11
     - 9.2 / 0.18
     - 5.2 / 0.13
     - 1 / 0.13
     - 0.3 and 0.3 / 0.13
     - more NMOS area for offset, less PMOS width for energy
   * - 12
     - 9.2 / 0.18
     - 5.2 / 0.13
     - 1.4 / 0.13
     - 0.3 and 0.3 / 0.13
     - a larger foot for noise

.. list-table:: tau in ps at each corner (limit 60 ps)
   :header-rows: 1
   :widths: 12 18 18 18 18 16

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0
     - 56.2
     - 79.8
     - 70.8
     - 43.0
     - 46.0
   * - 1
     - 53.7
     - 82.5
     - 69.0
     - 41.4
     - 44.0
   * - 2
     - 37.0
     - 57.6
     - 47.3
     - 28.6
     - 29.8
   * - 3
     - 35.7
     - 55.4
     - 45.7
     - 27.7
     - 29.0
   * - 4
     - 37.2
     - 57.4
     - 47.7
     - 28.9
     - 30.4
   * - 5
     - 30.9
     - 47.7
     - 39.4
     - 24.1
     - 25.2
   * - 6
     - 36.1
     - 52.9
     - 46.4
     - 28.4
     - 30.9
   * - 7
     - 40.1
     - 56.9
     - 52.1
     - 31.5
     - 35.4
   * - 8
     - 39.6
     - 57.7
     - 51.4
     - 31.0
     - 34.3
   * - 9
     - 39.5
     - 56.6
     - 51.3
     - 30.9
     - 34.5
   * - 10
     - 37.6
     - 52.6
     - 48.6
     - 29.7
     - 33.4
   * - 11
     - 37.4
     - 52.7
     - 48.2
     - 29.6
     - 33.0
   * - 12
     - 33.9
     - 49.2
     - 43.4
     - 26.7
     - 29.1

.. list-table:: Energy per decision in fJ at each corner (limit 100 fJ)
   :header-rows: 1
   :widths: 12 18 18 18 18 16

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0
     - 147.9
     - 125.5
     - 155.5
     - 148.6
     - 190.5
   * - 1
     - 127.7
     - 112.1
     - 133.4
     - 127.4
     - 156.2
   * - 2
     - 129.1
     - 113.1
     - 134.1
     - 129.1
     - 156.3
   * - 3
     - 127.3
     - 111.9
     - 132.0
     - 127.3
     - 152.1
   * - 4
     - 119.1
     - 105.3
     - 123.7
     - 119.0
     - 141.9
   * - 5
     - 119.7
     - 106.8
     - 124.3
     - 119.6
     - 142.3
   * - 6
     - 112.3
     - 101.1
     - 116.6
     - 111.8
     - 131.5
   * - 7
     - 109.4
     - 98.7
     - 113.2
     - 109.0
     - 127.1
   * - 8
     - 100.4
     - 90.8
     - 103.7
     - 100.1
     - 116.4
   * - 9
     - 104.6
     - 94.5
     - 108.2
     - 104.2
     - 121.4
   * - 10
     - 127.1
     - 114.3
     - 131.7
     - 126.3
     - 148.2
   * - 11
     - 132.4
     - 118.9
     - 137.5
     - 131.6
     - 155.1
   * - 12
     - 136.5
     - 121.7
     - 141.7
     - 136.2
     - 160.5

.. list-table:: Offset at tt over seeds 1 to 30, area, and sigma² × E
   :header-rows: 1
   :widths: 12 14 14 16 14 30

   * - Attempt
     - Sigma (limit 5 mV)
     - Mean
     - Mean ± 3 sigma (limit ±15 mV)
     - Area (limit 120 µm²)
     - sigma² × E in fJ·mV², tt, ss_cold, ss_hot, ff_cold, ff_hot
   * - 0
     - 4.08 mV
     - +0.03 mV
     - -12.20 to 12.26 mV
     - 109.74 µm²
     - 2459, 2087, 2586, 2472, 3168
   * - 1
     - 4.42 mV
     - -0.28 mV
     - -13.53 to 12.98 mV
     - 108.16 µm²
     - 2493, 2188, 2604, 2486, 3049
   * - 2
     - 3.81 mV
     - +0.16 mV
     - -11.28 to 11.60 mV
     - 108.33 µm²
     - 1878, 1645, 1951, 1878, 2274
   * - 3
     - 3.75 mV
     - +0.16 mV
     - -11.11 to 11.42 mV
     - 109.16 µm²
     - 1793, 1577, 1861, 1794, 2143
   * - 4
     - 4.60 mV
     - +1.04 mV
     - -12.76 to 14.84 mV
     - 107.49 µm²
     - 2520, 2228, 2618, 2518, 3002
   * - 5
     - 3.52 mV
     - +0.03 mV
     - -10.52 to 10.58 mV
     - 109.16 µm²
     - 1480, 1320, 1537, 1479, 1759
   * - 6
     - 3.59 mV
     - +0.10 mV
     - -10.67 to 10.87 mV
     - 109.16 µm²
     - 1447, 1302, 1502, 1440, 1694
   * - 7
     - 3.63 mV
     - +0.14 mV
     - -10.75 to 11.03 mV
     - 109.16 µm²
     - 1443, 1302, 1493, 1438, 1676
   * - 8
     - 4.86 mV
     - +0.26 mV
     - -14.33 to 14.84 mV
     - 105.83 µm²
     - 2372, 2145, 2450, 2365, 2750
   * - 9
     - 4.04 mV
     - +0.08 mV
     - -12.05 to 12.21 mV
     - 107.49 µm²
     - 1711, 1545, 1769, 1704, 1985

Meeting both the offset and the energy rows needs sigma² × E of at most 2500 fJ·mV². Attempts 2 and 3 stay below that at every corner, ff_hot included, and still miss the energy row, because their offset lies well under its limit and their energy well over. Trading one for the other along the NMOS pair's area is the move that attempt 4 makes, and it buys little energy. These products use the 30-sample sigmas of the table. Over seeds 1 to 200 attempts 0 to 9 all lie above 2500 fJ·mV² at ff_hot (the section on energy against offset and noise below).

Attempt 1 cut the energy at ff_hot by 34 fJ with the smaller foot and the shorter PMOS pair together, but tau at ss_cold grew to 82.5 ps. Attempt 2 doubled the PMOS width at the shortest length and took tau at ss_cold to 57.6 ps, while its smaller NMOS pair kept the energy at 156 fJ. This fits the slow cold corner, where the PMOS threshold is highest and the pair conducts little at the common mode of about 0.5 V at which regeneration starts, so the PMOS pair's gm sets the pace there. The offset sigma fell rather than rose with the smaller NMOS pair. This study did not separate why; a PMOS pair that joins the regeneration sooner leaves the NMOS threshold difference less time to act, which would explain it. Attempt 3 adds PMOS width for margin on tau and halves the buffer PMOS, which saves 4 fJ at ff_hot and lowers the buffers' threshold towards the latch's common mode. Attempt 4 pushed towards the offset limit. It saved 10 fJ at ff_hot, but the mean and 3 sigma of its 30 samples reached 14.8 mV against the ±15 mV limit.

The second round starts from attempt 3's sizes in the layout with the cut wiring. That is attempt 5, which meets tau at ss_cold with 12 ps to spare. Attempts 6 and 7 spend the margin on a smaller foot, which limits the current that flows through the pair while both of its halves conduct. The foot of 0.7 µm saves 15 fJ at ff_hot against attempt 5 and takes tau at ss_cold to 56.9 ps. Attempts 8 and 9 then trade the NMOS pair's area for energy, as attempt 4 did. Attempt 8 reads 116.4 fJ at ff_hot, the lowest of all attempts, but its sigma of 4.86 mV and its mean + 3 sigma of 14.84 mV lie at their limits.

The second round chose attempt 7. It meets tau, the offset rows and the area at every corner, it meets the energy row at ss_cold, and it has the lowest sigma² × E of all the attempts at ff_hot. A run of the same bench over seeds 1 to 100 (``signoff sim signoff/latch.toml offset --samples 100``) gives a sigma of 4.52 mV and a mean of -0.32 mV. The 30-sample figure of 3.63 mV therefore reads a fifth low, which lies within the 0.74 to 1.26 of the true value that a 30-sample sigma reaches 95 % of the time. With a true sigma of 4.5 mV, a fresh draw of 30 samples reads up to 5.7 mV in 95 % of cases, so a change that reorders the devices of the extracted netlist, and so redraws the samples, can fail the offset row. The same 100-sample run of attempt 3 in the first layout gave 3.79 mV, and of attempts 5 and 6 gives 4.36 and 4.47 mV, so most of the rise came with the new layout rather than with the smaller foot. The new layout changes no device, but it redraws every sample. Two 100-sample estimates of one sigma differ by up to about 20 % in 95 % of cases, so this study cannot tell a true change of the offset from a redraw.

Third round
~~~~~~~~~~~

Over 200 samples attempt 7 misses both offset rows, and its noise at ss_hot, 1.513 ± 0.083 mV, misses the noise row (the long forms below). The third round sizes the cell up until both hold with margin. The aims are a 300-sample sigma of at most 4.6 mV and a noise figure at least two of its standard errors under 1.5 mV at every corner, about 1.34 mV in CI and 1.40 mV in the long form (finding R23). The plan gives those rows precedence over the energy row, so the round takes the least energy that meets those aims.

The flip bench's hand figure (``hand_noise_mv``, ``doc/flip.rst``) has no sampling error, so it ranks sizes more finely than the fitted noise, whose standard error is about 5.3 %. Across the attempts of this round the fitted noise lies 1.00 to 1.15 times the hand figure, 1.07 times on average. Before the recorded attempts, a sweep of sizes ran the regen, energy and load_shift benches, the offset bench on 100 samples and the flip bench at ss_hot and ff_hot on each extracted cell with ``signoff sim``, from a scratch script that is not in the repository. Its figures for the levers are these. With the pairs of attempt 11, a foot of 1, 1.4 and 1.8 µm gives a hand figure of 1.238, 1.172 and 1.146 mV at ss_hot for 155.1, 160.5 and 165.5 fJ at ff_hot. A larger foot shortens the slow first fall through the NMOS pair, over which the pair's noise acts (the span W of ``doc/flip.rst``, 108, 86 and 73 ps), and it costs crowbar energy. Scaling both pairs from 1.3 to 1.45 times attempt 7's widths with the foot (NMOS 9.2 µm, PMOS 6.4 µm, foot 1 µm) took the hand figure from 1.265 to 1.211 mV for 10.8 fJ more and 3.5 µm² more area, 119.1 µm² against the 120 µm² limit. A PMOS pair of 4.4 µm in place of 5.2 µm with the foot of 1.4 µm saves 2.6 fJ and raises the hand figure to 1.194 mV. Per fJ, the foot is the cheaper lever on noise up to about 1.4 µm, and the NMOS pair's area is needed for the offset in any case.

.. list-table:: Noise in mV with its standard error, CI form, ``signoff run signoff/latch.toml`` at each attempt's commit (limit 1.5 mV)
   :header-rows: 1
   :widths: 12 18 18 18 18 16

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 10
     - 1.173 ± 0.062
     - 0.927 ± 0.049
     - 1.334 ± 0.070
     - 1.017 ± 0.055
     - 1.287 ± 0.068
   * - 11
     - 1.137 ± 0.061
     - 0.923 ± 0.049
     - 1.307 ± 0.069
     - 0.973 ± 0.052
     - 1.235 ± 0.065
   * - 12
     - 1.031 ± 0.055
     - 0.825 ± 0.043
     - 1.282 ± 0.068
     - 0.924 ± 0.049
     - 1.302 ± 0.069

.. list-table:: Hand noise figure in mV at each corner, from the same runs
   :header-rows: 1
   :widths: 12 18 18 18 18 16

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 10
     - 1.061
     - 0.899
     - 1.265
     - 0.904
     - 1.206
   * - 11
     - 1.039
     - 0.875
     - 1.238
     - 0.886
     - 1.174
   * - 12
     - 0.985
     - 0.828
     - 1.172
     - 0.862
     - 1.137

.. list-table:: Offset over seeds 1 to 200 at tt, area and the tt rows, from the same runs
   :header-rows: 1
   :widths: 10 14 12 20 14 10 20

   * - Attempt
     - Sigma (limit 5 mV)
     - Mean
     - Mean ± 3 sigma (limit ±15 mV)
     - Area (limit 120 µm²)
     - p_zero
     - offset_unloaded_mv and load_shift_mv
   * - 10
     - 4.24 mV
     - -0.05 mV
     - -12.78 to 12.67 mV
     - 115.65 µm²
     - 51.9 %
     - -0.102 and +0.012 mV
   * - 11
     - 3.96 mV
     - +0.27 mV
     - -11.62 to 12.17 mV
     - 116.65 µm²
     - 50.4 %
     - -0.052 and +0.015 mV
   * - 12
     - 3.94 mV
     - +0.27 mV
     - -11.55 to 12.09 mV
     - 116.65 µm²
     - 49.1 %
     - -0.051 and +0.027 mV

All three attempts meet every row but the energy at every corner, and each catches the planted fault of the offset rows. Attempt 10 scales attempt 7's pairs and foot by 1.3. It is the cheapest of the three, but its noise at ss_hot, 1.334 ± 0.070 mV, sits on the 1.34 mV aim, and its hand figure of 1.265 mV, the highest of the three, times that mean ratio gives 1.36 mV, so another draw would more likely read above the aim than below. Attempt 11 adds NMOS area for the offset and takes PMOS width back for energy. Its hand figure at ss_hot, 1.238 mV, times the mean ratio gives 1.33 mV, on the aim. Attempt 12 enlarges the foot to 1.4 µm, which lowers the hand figure by 5 % at ss_hot and by 3 % at ff_hot for 5.4 fJ, and takes tau at ss_cold to 49.2 ps.

The chosen size is attempt 12. Its worst noise figure in CI is 1.302 ± 0.069 mV at ff_hot, 2.9 of its standard errors under the limit, and the long form below reads at most 1.214 ± 0.040 mV, at ss_hot. Its 300-sample sigma is 4.03 mV against the aim of 4.6 mV. A sigma from 300 samples has a standard error of about 0.16 mV, and one from 200 samples about 0.20 mV, so a redraw that reads 5 mV is more than four standard errors away. The layout's systematic offset, ``offset_unloaded_mv`` of the ``load_shift`` bench, is -0.051 mV at tt, and -0.024 mV with QA loaded. It lies inside the 0.1 mV target that the p_zero row asks for, where attempt 7 read -0.284 mV. The larger pair devices shrink the share of the links' unmirrored wiring in the node capacitance, which fits this, but the study did not separate the cause.

Where the energy goes
---------------------

``python -m maglatchlib.energy_split NETLIST --corners CORNER ...`` splits the energy bench's figures by part. For each corner it makes one transient run of ``benches/energy_split.sp``, which is the energy bench with each device's channel current saved, and one AC run of ``benches/energy_node_capacitance.sp`` for the hand comparison below. The command sorts the netlist's devices into the pair, the precharge switches, the foot, the two buffer stages and the dummies by their type and terminals. It stops on a device that fits no class and on a class that has no device.

VDD's energy splits into three parts. The output buffers take the current that flows from VDD through the PMOS devices of both stages on both sides. The PMOS pair takes its own current from VDD. The rest holds leakage and the wells, and also what remains of the currents of the capacitors on VDD, which cancel over whole cycles only to within the integration error of the bench's time step. At the bench's 10 ps step the rest reads +0.01 fJ at tt and +0.04 fJ at ff_hot. At the earlier 21 ps step it read slightly below zero, since the integration error then outweighed the leakage. Within the pair, the crowbar is the current that passes straight through into the NMOS pair. For each node it is VDD times the integral of the smaller of the PMOS current into the node and the NMOS current out of it, taken while both flow that way.

The kit's PSP model reports a device's channel current (``ids``) above zero whichever way the netlist draws the device, and gives the direction in ``sdint``. The extracted netlist draws about half of its fingers with drain and source swapped, so the split reads both. As a check, the command works out the precharge rails' energy from the precharge switches' currents, and the VDD and clock parts by an integration of its own. It stops if any of these, or their total, differs by more than 0.5 % from the figures that the energy bench prints in the same run.

``tests/test_energy_split.py`` holds the classification on a made-up netlist, the sign of the saved currents against 0 V sources in series, and the split of a latch whose nodes are held by sources, so that every part is known. That split reads back within 1 %, with the smaller current at one node in the PMOS pair and at the other in the NMOS pair.

The tables come from the extracted netlist of the chosen size, made with ``signoff extract signoff/latch.toml latch`` and run with ``python -m maglatchlib.energy_split build/extracted/latch.spice --corners tt ff_hot --folder build/energy_split --workers 2 --table doc/latch_energy_split_table.rst`` at commit ac1bf47, with the bench's 10 ps step. Only tt and ff_hot were run.

.. include:: latch_energy_split_table.rst

At ff_hot the crowbar is the largest part of VDD's energy. It takes two thirds of the pair's energy there, and seven tenths of the energy that ff_hot adds over tt. This fits the fast corner's lower PMOS threshold, which turns the pair on earlier in the dip, while the NMOS pair and the foot still conduct. At tt the output buffers take about as much as the crowbar. They take about a sixth of the total at both corners. The foot of 1.4 µm raised the crowbar at ff_hot from the 26.1 fJ of attempt 7 (the same command at commit 7fabc8f, at the 21 ps step) to 39.8 fJ.

The node part is the energy that charges A and B in a decision. In the run it is the precharge rails' energy plus the pair's energy less its crowbar. The hand calculation takes C_A and C_B as the node's wiring plus its device capacitance. The wiring is the sum of the extracted netlist's wiring capacitors on the node, where the capacitor between A and B counts for both. The device capacitance is the mean AC capacitance of the node across its swing, on the netlist without its wiring, with the node's precharge rail and F moving with it. The loser climbs from its lowest level through its rail and the winner from the lowest level of its dip through the PMOS pair, both to 1.2 V, so each decision costs

::

    E = VDD · (C_loser · (VDD - V_loser) + C_winner · (VDD - V_winner))

The lowest levels come from the same run, and each node is weighed by the decisions it won and lost. The hand figure lies below the run at both corners, further at ff_hot. It leaves out node F, which the rails recharge through the NMOS pair to its precharge level in every decision, the device capacitance between the node and its rail or F, which the measurement moves with the node, and leakage from the rails while the latch precharges. It also counts the capacitor between A and B at the full swing of both nodes, while in the run the precharge moves much of its charge from one rail to the other.

The table also gives each node's capacitance with F held, which includes the device capacitance between the node and F. It reads 39.0 fF at tt and 40.1 fF at ff_hot, against 32.2 fF and 32.9 fF with F moving. The hand calculation keeps the figure with F moving, since F falls with the nodes in a decision. With F held it would read about a fifth higher.

Junctions of the foot node
--------------------------

The extraction gives the foot node F more junction than the layout draws. One end dummy of the NMOS row carries the node's whole diffusion on its source on top of every other device's share, and the other end dummy is written with as=0, for which the kit's model puts in its own junction figures. In simulation F of the chosen size therefore carries 11.98 µm² and 104.8 µm of junction, against 6.20 µm² and 39.5 µm drawn. The rows are judged on signoff's extraction, and the project does not change it, so ``make foot-junction`` shows what the extra junction costs. It measures F's drawn diffusion from the GDS and writes a copy of the extracted netlist whose junctions on F total the drawn figures. In the copy the pair and foot devices keep their own junctions and the dummies share the rest. The command then runs the regen and energy benches at the five corners, and the flip bench in its CI form at ss_hot and ff_hot, on both netlists. It also checks the energy change against the charge that the removed junctions take over F's swing in the energy bench, times VDD, and fails if the two differ by more than a factor of 1.43.

The table comes from ``make foot-junction`` on the chosen size, at commit 8a9dcb6. Its first line records uncommitted changes, which were edits of the documents only.

.. include:: latch_foot_junction_table.rst

With F at its drawn junction, the energy reads 4.4 to 5.8 % less, 154.6 fJ against 162.3 fJ at ff_hot and 130.3 fJ against 137.2 fJ at tt. The hand figure of the change is 7.45 fJ at tt and 8.19 fJ at ff_hot, against 6.90 and 7.72 fJ from the runs. tau moves by less than 0.01 %. The noise reads 1.196 ± 0.064 mV against 1.282 ± 0.068 mV at ss_hot and 1.172 ± 0.062 mV against 1.302 ± 0.069 mV at ff_hot, 0.9 and 1.4 combined standard errors apart, so a single run of each cannot tell how much of that is real. No row changes its verdict. The energy row misses at every corner either way, and the noise and tau rows are met either way. No pending row therefore takes a 'tool:' reason for it.

First buffer stage
------------------

A symmetric first buffer stage switches near the common mode at which both nodes sit while they regenerate, so the winner's chain could switch and switch back in every decision. ``python -m maglatchlib.buffer_study NETLIST`` tests that on the extracted cell. ``benches/common_mode.sp`` finds the lowest common mode of A and B before they part by 100 mV, at the five corners of the specification and at sf and fs, cold and hot. ``benches/inverter_threshold.sp`` finds a first stage's switching threshold at the same corners. For each first-stage size, the command puts the size into a copy of the netlist and runs the energy bench at tt and ff_hot, the ``regen`` bench at ss_cold and ``benches/chain.sp`` at tt, ss_cold, ff_hot, sf_cold and fs_cold. The chain bench lets A win by 1 mV and reads the peak of the winner's first-stage output NA, the lowest level of its output QA, and the loser's output delay from the release to QB at half the supply. The resized devices take their junction areas from the kit model rather than the layout, which leaves the present size's figures unchanged to 0.1 fJ.

``tests/test_buffer_study.py`` holds the threshold against the operating point of a self-biased inverter within 2 mV, the lowest common mode against the tied latch's trip voltage within 20 mV, and the chain bench against a planted first stage whose threshold of 0.78 V makes the winner's chain switch.

The tables come from ``make buffer-study`` on the chosen size, as their first line records.

.. include:: latch_buffer_study_table.rst

The winner's chain does not switch in this cell. With the present 0.3/0.13 µm stage its NA peaks at 0.071 V and its QA stays at 1.19 V or above at all five chain corners, although the stage's threshold lies 26 mV above the lowest common mode at ss_cold, 13 mV at sf_cold and 7 mV at fs_cold. At a 1 mV input the nodes leave the common mode before the first stage can follow. The larger pair of the chosen size holds the common mode lower than attempt 7 did, where the stage's threshold lay 8 mV above it at ss_cold.

A skewed first stage therefore has little to save. No stage of the table keeps its threshold below the common mode at all nine corners and saves energy. The PMOS of 0.15/0.13 µm and of 0.15/0.5 µm with the present NMOS save 1.4 fJ and 1.3 fJ at ff_hot, but sit 16 mV and 9 mV above the common mode at sf_cold and ss_cold. Such margins would lie well inside the threshold spread of so small a stage in any case, since the kit's threshold mismatch constant of 3.9 mV·µm alone gives its NMOS device a sigma of about 20 mV. Both also need a PMOS finger of 0.15 µm, which the buffer rows cannot draw: a build with 0.15/0.13 µm buffer PMOS devices failed DRC in nine rules, since the rows' strip contacts and gate pads assume a finger of 0.3 µm.

The last five rows keep that 0.3 µm finger and weaken the PMOS by its length. A longer PMOS lowers the threshold at most corners but not enough at ss_cold, where the stages of 0.3/0.26 µm and 0.3/0.5 µm sit 37 mV and 31 mV above the common mode, further than the present stage. Only the 0.3/0.26 µm stage saves energy, 1.3 fJ at ff_hot. The one drawable stage that clears the common mode at ss_cold, an NMOS of 0.6/0.13 µm with a PMOS of 0.3/1 µm, does so by 12 mV and adds 6.3 fJ at ff_hot.

The 0.15 µm finger sizes with margins of 25 mV and more add 1.6 to 13.3 fJ at ff_hot and up to 2.3 ps of tau at ss_cold, since their gate capacitance loads A and B, and they slow the loser's output to between 0.8 and 1.6 ns. No stage that the rows can draw meets R16's condition at every corner without adding energy on a row that is already over its limit, and the winner's chain does not switch without one. The cell keeps its symmetric 0.3/0.13 µm first stage, and R16's condition stays unmet at ss_cold by 26 mV.

Energy against offset and noise
-------------------------------

The energy row misses at every corner with the chosen size, which reads 122.0 to 162.3 fJ over the five corners (the last table of this section). Every attempt misses it at ff_hot. The least is attempt 8's 116.4 fJ at the bench's earlier 21 ps step, and attempt 8 misses both offset rows over 200 samples. The attempts do not show that no size of this topology meets the energy row together with the offset and noise rows, and the row stays on the pending list as unmet.

Energy, noise and offset all follow the node capacitance. The energy grows with it, the noise variance falls as kT/C, and the offset variance falls as one over the NMOS pair's area, which is most of the device capacitance. A cell scaled up or down therefore keeps the products E × noise² and E × sigma² roughly fixed, and scaling down leaves the buffers and the clock pin, which do not scale, a larger share. At 100 fJ the offset rows need E × sigma² of at most 100 fJ × (5 mV)² = 2500 fJ·mV² at ff_hot's energy, or 2116 fJ·mV² with the 4.6 mV aim against a redraw. The noise row would ask for E × noise² of at most 100 fJ × (1.5 mV)² = 225 fJ·mV² in the same way. The flip bench's ``noise_mv`` bounds the curve's width from above, though (``doc/flip.rst``), so a product formed with it overstates the cell's own and sets no bound.

The table gives both products for every attempt with one form of each bench. Attempts 10 to 12 come from their whole sign-off runs. For attempts 0 to 9, each attempt's cell was built again from its generator and sizes and extracted with ``signoff extract``, and the benches of commit 479165a ran on it, the flip bench in its CI form at ss_hot, the offset bench on seeds 1 to 200 at tt and the energy bench at ff_hot, from a scratch script that is not in the repository. Their energy figures equal those of the table above to 0.1 fJ. Each product's error is that of its noise² or sigma² alone.

.. list-table:: Energy products of every attempt, energy at ff_hot, sigma over seeds 1 to 200 at tt, noise at ss_hot in CI form
   :header-rows: 1
   :widths: 10 16 16 20 18 20

   * - Attempt
     - Energy (fJ)
     - Sigma
     - Noise
     - E × noise² (fJ·mV²)
     - E × sigma² (fJ·mV²)
   * - 0
     - 190.5
     - 4.52 mV
     - 0.850 ± 0.046 mV
     - 138
     - 3888
   * - 1
     - 156.2
     - 4.39 mV
     - 1.078 ± 0.058 mV
     - 181
     - 3007
   * - 2
     - 156.3
     - 4.21 mV
     - 1.100 ± 0.060 mV
     - 189
     - 2771
   * - 3
     - 152.1
     - 4.16 mV
     - 1.262 ± 0.069 mV
     - 242
     - 2629
   * - 4
     - 141.9
     - 5.14 mV
     - 1.143 ± 0.065 mV
     - 185
     - 3752
   * - 5
     - 142.3
     - 4.90 mV
     - 1.248 ± 0.072 mV
     - 222
     - 3421
   * - 6
     - 131.5
     - 4.98 mV
     - 1.523 ± 0.081 mV
     - 305
     - 3266
   * - 7
     - 127.1
     - 5.03 mV
     - 1.513 ± 0.083 mV
     - 291
     - 3211
   * - 8
     - 116.4
     - 4.99 mV
     - 1.505 ± 0.081 mV
     - 264
     - 2900
   * - 9
     - 121.4
     - 5.02 mV
     - 1.428 ± 0.080 mV
     - 248
     - 3060
   * - 10
     - 148.2
     - 4.24 mV
     - 1.334 ± 0.070 mV
     - 264
     - 2667
   * - 11
     - 155.1
     - 3.96 mV
     - 1.307 ± 0.069 mV
     - 265
     - 2437
   * - 12
     - 160.5
     - 3.94 mV
     - 1.282 ± 0.068 mV
     - 264
     - 2492

Each product's standard error is about a tenth of it. Only attempts 11 and 12 lie under 2500 fJ·mV² in E × sigma², with 2437 and 2492 fJ·mV². Scaled to 100 fJ they would read a sigma of about 4.9 and 5.0 mV, on the offset limit with no margin for a redraw, and no attempt was made at such a size. In E × noise² attempts 0, 1, 2, 4 and 5 lie under 225 fJ·mV², with feet of 1 to 3 µm, but all of them lie at 2771 fJ·mV² or more in E × sigma². In the flip bench's figures a large foot lowers the noise, since it shortens the first fall through the NMOS pair, over which the bench's pair sources act, and it pays for that in crowbar current, which does nothing for the offset. Attempt 7 to attempt 6 to attempt 5 show it at fixed pairs, a foot of 0.7, 1 and 2 µm giving 1.513, 1.523 and 1.248 mV of noise for 127.1, 131.5 and 142.3 fJ.

The split of the chosen size at ff_hot shows where the energy goes (the tables in the section above, at commit ac1bf47 with the 10 ps step). Of 162.3 fJ, the rails' recharge of the loser and of F takes 66.8 fJ, the winner's climb back from its dip through the PMOS pair 20.5 fJ, the crowbar in the pair 39.8 fJ, the output buffers 25.6 fJ and the clock pin 9.4 fJ. The node part, 87.3 fJ, charges 32.9 fF on each node, 9.1 fF of wiring and 23.8 fF of devices, about 2.7 fJ for each fF added to both nodes. With the coupling from the node to F included, each node carries 40.1 fF. The overheads, 74.9 fJ, take 46 % of the total. Against attempt 7's split at the 21 ps step, the third round added 14.9 fJ in the rails, 3.7 fJ in the dip, 13.7 fJ in the crowbar, 0.9 fJ in the buffers and 2.0 fJ at the clock pin.

The chosen size needs 38 % less energy at ff_hot to meet the row. The sections above give what a smaller foot, the cut in the node wiring and a skewed first buffer stage saved.

.. list-table:: Least energy per decision in fJ at each corner, with the bench's 10 ps step of commit 4a7402c
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Size
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - attempt 10, the least energy of a size that meets the offset and noise rows (commit 38df789)
     - 127.7
     - 114.5
     - 132.1
     - 127.5
     - 149.2
   * - attempt 11 (commit 7803880)
     - 133.1
     - 119.0
     - 137.9
     - 132.9
     - 156.2
   * - attempt 12, the chosen size (commit 2c26f08)
     - 137.2
     - 122.0
     - 142.3
     - 137.1
     - 162.3

The tables of attempts and this section's products use the figures of the bench's earlier 21 ps step, with which the attempts were signed off. The present bench's 10 ps step (the Benches section) reads 0.2 to 1.1 % more. The figures above come from ``signoff sim signoff/latch.toml energy`` with the deck of commit 4a7402c in each attempt's worktree.

The chosen size spends 13.1 fJ at ff_hot over attempt 10 on margin. Attempt 10 meets the noise row by two standard errors at ss_hot but on the 1.34 mV aim, and its hand figure says that a redraw would more likely read above the aim. The plan gives the offset and noise rows precedence over the energy row, since the offset sets the sensor's range without trim and the noise its resolution.

Long forms
----------

CI draws 200 offset samples and 600 flip decisions a corner. Two make targets draw more on the same benches for the study. Both ran on the second round's size, attempt 7, and on the chosen size, attempt 12.

``make offset-long`` runs the offset bench through ``signoff sim`` on seeds 1 to 300. On attempt 7 it ran with the bench of commit 470fd01 and took 1 min 14 s on 8 cores. Every sample has a value, and each subset of the seeds reads as the review of commit 1fa8dbc gave it.

.. list-table:: Offset at tt over subsets of seeds 1 to 300, ``make offset-long``, attempt 7
   :header-rows: 1

   * - Seeds
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - 1 to 30
     - 0.14 mV
     - 3.63 mV
     - -10.76 mV
     - 11.04 mV
   * - 1 to 100
     - -0.32 mV
     - 4.52 mV
     - -13.89 mV
     - 13.25 mV
   * - 1 to 200, as in CI
     - -0.41 mV
     - 5.03 mV
     - -15.49 mV
     - 14.67 mV
   * - 1 to 300
     - -0.32 mV
     - 4.88 mV
     - -14.95 mV
     - 14.31 mV
   * - 101 to 300
     - -0.32 mV
     - 5.05 mV
     - -15.48 mV
     - 14.84 mV

A sigma from n samples has a standard error of about sigma/√(2n), 0.25 mV at 200 samples and 0.20 mV at 300. The offset sigma therefore lies at the 5 mV limit within its standard error, which is why both offset rows missed at attempt 7.

The chosen size, at commit 2c26f08, reads a sigma of 4.03 mV over the 300 seeds, and every sample has a value.

.. list-table:: Offset at tt over subsets of seeds 1 to 300, ``make offset-long`` at commit 2c26f08, attempt 12
   :header-rows: 1

   * - Seeds
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - 1 to 30
     - -0.06 mV
     - 3.86 mV
     - -11.65 mV
     - 11.52 mV
   * - 1 to 100
     - 0.19 mV
     - 4.05 mV
     - -11.97 mV
     - 12.35 mV
   * - 1 to 200, as in CI
     - 0.27 mV
     - 3.94 mV
     - -11.55 mV
     - 12.09 mV
   * - 1 to 300
     - 0.51 mV
     - 4.03 mV
     - -11.57 mV
     - 12.59 mV
   * - 101 to 300
     - 0.67 mV
     - 4.02 mV
     - -11.38 mV
     - 12.72 mV

``make flip-long`` runs the flip bench outside ``signoff`` at the five corners with 700 decisions at each main level and the seeds offset by 1000, with the bench of commit 46795ea. On attempt 7 it took 8 min 23 s on 6 cores and 41 CPU minutes.

.. list-table:: Noise of attempt 7, ``make flip-long`` beside the CI form
   :header-rows: 1

   * - Corner
     - noise_mv, long form
     - Standard error
     - fit_offset_mv, long form
     - noise_mv, CI form
   * - tt
     - 1.212 ± 0.046
     - 3.8 %
     - -0.38 ± 0.08
     - 1.311 ± 0.071
   * - ss_cold
     - 1.010 ± 0.040
     - 4.0 %
     - -0.24 ± 0.08
     - 1.103 ± 0.060
   * - ss_hot
     - 1.488 ± 0.053
     - 3.6 %
     - -0.30 ± 0.09
     - 1.513 ± 0.083
   * - ff_cold
     - 1.094 ± 0.038
     - 3.5 %
     - -0.29 ± 0.05
     - 1.060 ± 0.059
   * - ff_hot
     - 1.419 ± 0.048
     - 3.4 %
     - -0.15 ± 0.08
     - 1.420 ± 0.076

At ss_hot the long form reads 1.488 ± 0.053 mV, under the 1.5 mV limit by a quarter of its standard error, and the CI form reads 1.513 ± 0.083 mV. The two lie within one combined standard error of each other. The review of commit 1fa8dbc pooled 1.585 ± 0.054 mV there with the bench's carried-over rail noise, 1.3 combined standard errors above the long form. The design aim of finding R23, at most 1.40 mV in the long form, is not met at ss_hot or ff_hot, so the next size has to lower the noise at the hot corners. At tt the long form counts 584 ones in 1000 decisions at 0 V, 58.4 ± 1.6 %, against 62.3 ± 2.7 % from its fitted curve.

On the chosen size, at commit 2c26f08, the long form reads at most 1.214 ± 0.040 mV, at ss_hot, inside the 1.40 mV aim of finding R23 by 4.6 standard errors. At tt it counts 486 ones in 1000 decisions at 0 V, 48.6 ± 1.6 %, against 49.2 % from its fitted curve.

.. list-table:: Noise of the chosen size, attempt 12, ``make flip-long`` beside the CI form
   :header-rows: 1

   * - Corner
     - noise_mv, long form
     - Standard error
     - fit_offset_mv, long form
     - noise_mv, CI form
   * - tt
     - 1.060 ± 0.038
     - 3.6 %
     - +0.02 ± 0.07
     - 1.031 ± 0.055
   * - ss_cold
     - 0.837 ± 0.028
     - 3.3 %
     - -0.06 ± 0.05
     - 0.825 ± 0.043
   * - ss_hot
     - 1.214 ± 0.040
     - 3.3 %
     - -0.06 ± 0.06
     - 1.282 ± 0.068
   * - ff_cold
     - 0.884 ± 0.029
     - 3.3 %
     - -0.02 ± 0.05
     - 0.924 ± 0.049
   * - ff_hot
     - 1.175 ± 0.039
     - 3.3 %
     - -0.04 ± 0.06
     - 1.302 ± 0.069

At ff_hot the CI form reads 1.6 combined standard errors above the long form, and at the other corners the two lie within one. Every fitted offset lies within 0.07 mV of zero, which agrees with the systematic offset of -0.051 mV that the ``load_shift`` bench finds.

Planted faults
--------------

Two faults in ``signoff/latch.toml`` show that the rows and LVS catch the errors they are meant to, once their target rows pass on the clean design. Each is a patch under ``tests/faults/`` that ``signoff run`` applies to a copy of the project, rebuilds with ``make build`` and runs against its target. ``tests/test_faults.py`` checks that each patch still applies to the tree without fuzz.

.. list-table:: Faults, from ``signoff run signoff/latch.toml`` at the chosen size, commit 2c26f08
   :header-rows: 1
   :widths: 26 34 40

   * - Fault
     - Planted as
     - Caught by
   * - ``missized_cross_device``
     - MN1 at half width, 4.6 / 0.18 µm with two fingers, in the schematic and the layout, where one of its finger pairs is drawn as a shorted dummy pair
     - offset_3sigma, with a mean ± 3 sigma of -46.51 to -16.34 mV over 200 samples. Attempts 10 and 11 catch it as well.
   * - ``precharge_drain_open``
     - the drain of MPA left unconnected in the layout only
     - LVS, which finds node A one PMOS source or drain short

The clean design passes LVS and meets offset_3sigma over 200 samples, so neither fault stands on the project's pending list. At attempt 7 the clean design missed offset_3sigma, and ``latch:faults:missized_cross_device`` stood on the list until this size. Two more faults, ``dummies_removed`` and ``guard_ring_removed``, are caught by the project's layout check, which ``doc/layout_check.rst`` describes.
