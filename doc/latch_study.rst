Latch study
===========

This study sizes the latch cell against the rows that pull against each other: the offset sigma and its 3 sigma band, the energy per decision and tau. Every figure comes from the extracted cell unless a table says otherwise, and each table names the run that made it. The benches are the ones that ``signoff/latch.toml`` runs in CI.

Benches
-------

The ``offset`` bench (``benches/offset.sp``) finds the input-referred offset by a noise-free bisection on PREA - PREB. It decides at both ends of a ±300 mV window, then halves the window 20 times, which leaves a step of 0.57 µV. Each decision releases the latch after 200 ps of precharge and reads QA - QB at the end of a 4 ns evaluation. The whole search runs in one ngspice run with ``alterparam`` and ``reset``, so a Monte Carlo sample keeps its mismatch. Where both window ends give the same winner, or a step gives no decision, the bench prints no ``offset_mv``, and that sample has no value. ``benches/load_shift.sp`` uses the same search.

The ``energy`` bench (``benches/energy.sp``) runs 16 cycles of 62.5 ns with CLK high for 4 ns in each and the input alternating between +1 mV and -1 mV. It integrates the power from VDD and from the two precharge rails over the whole cycles, adds the charge that flows into CLK from the start of each rising edge to the start of its fall times VDD, and divides by the 16 decisions. It prints the three parts and their sum.

.. list-table:: Checks of the benches, from ``make test``
   :header-rows: 1
   :widths: 36 64

   * - Test
     - What it holds
   * - ``tests/test_offset.py``
     - A behavioural latch with a known offset of either sign, and one just inside the window, is found within half a step. Offsets 0.1 mV past the window, and undecided steps, give no value. On the schematic at tt, an extra 20 mV in series with PREA moves the offset by -20 mV within 0.01 mV, in both signs.
   * - ``tests/test_energy.py``
     - A network of one capacitor and three resistors in place of the latch reads back C·VDD² and VDD²/R·62.5 ns within 1 %, and five faults planted in a copy of the bench (a doubled part, a swapped sign, a wrong clock window, half the cycles, a wrong divisor) each fail.
   * - ``tests/test_energy.py``, hand calculation
     - At tt on the schematic, a separate deck measures the capacitances that switch in a decision, and the test computes the switched energy from them with the formulas of a hand calculation. It gives 66.8 fJ against the bench's 83.9 fJ, a ratio of 0.80. The hand calculation leaves out crowbar current and leakage, so it lies below the bench. The test holds the ratio between 0.55 and 1.0, which a bench figure doubled or halved would leave.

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
     - Chosen size, 100 samples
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

At the chosen size the shares add up to 191 %, and the NMOS threshold alone reads a larger sigma than all groups together. Independent terms that add cannot do that, and the sampling error of 100 samples, about ±14 % of a sigma, covers only part of it. A second simulation checks the response at one point (``tests/test_offset_split.py``). On the schematic at tt, a 5 mV source in series with MN1's gate moves the offset by 4.19 mV with no mismatch, 4.21 mV with all groups and 4.18 mV with the NMOS threshold alone, on seed 3. The response is therefore linear and additive for the pair, and the difference lies in the draws. With that gain of 0.84, the Pelgrom estimate of the pair's threshold term, 3.9 mV·µm × √2 / √(6.4 µm × 0.18 µm) × 0.84, is 4.3 mV, between the two figures. At the first cell's size the same estimate with a gain of 1 is 4.5 mV, against 3.50 mV from its 30 samples. The cause is not found. It matters for the offset row, since a true sigma of 4.3 to 4.5 mV would leave less margin below 5 mV than the full runs suggest.

Sizing attempts
---------------

Each attempt changes ``LatchSizes`` in ``maglatchlib/cells/latch.py`` and the same sizes in ``xschem/latch.sch``, and is then built and signed off whole with ``signoff run signoff/latch.toml``. Attempt 0 is the first cell at commit 843cd90. Attempts 1 to 3 used the generator of commit fb718ab and attempt 4 that of commit 398842f, whose latch generator is the same. The precharge switches stay at 0.5 / 0.13 µm throughout. DRC, LVS and extraction pass in every attempt.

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

Meeting both the offset and the energy rows needs sigma² × E of at most 2500 fJ·mV². Attempts 2 and 3 stay below that at every corner, ff_hot included, and still miss the energy row, because their offset lies well under its limit and their energy well over. Trading one for the other along the NMOS pair's area is the move that attempt 4 makes, and it buys little energy.

Attempt 1 cut the energy at ff_hot by 34 fJ with the smaller foot and the shorter PMOS pair together, but tau at ss_cold grew to 82.5 ps. Attempt 2 doubled the PMOS width at the shortest length and took tau at ss_cold to 57.6 ps, while its smaller NMOS pair kept the energy at 156 fJ. This fits the slow cold corner, where the PMOS threshold is highest and the pair conducts little at the common mode of about 0.5 V at which regeneration starts, so the PMOS pair's gm sets the pace there. The offset sigma fell rather than rose with the smaller NMOS pair. This study did not separate why; a PMOS pair that joins the regeneration sooner leaves the NMOS threshold difference less time to act, which would explain it. Attempt 3 adds PMOS width for margin on tau and halves the buffer PMOS, which saves 4 fJ at ff_hot and lowers the buffers' threshold towards the latch's common mode. Attempt 4 pushed towards the offset limit. It saved 10 fJ at ff_hot, but the mean and 3 sigma of its 30 samples reached 14.8 mV against the ±15 mV limit.

The chosen size is attempt 3. It meets tau, the offset rows and the area at every corner, and it is the lowest energy of the attempts that keep the offset well inside its limits. A run of the same bench over seeds 1 to 100 (``signoff sim signoff/latch.toml offset --samples 100``) gives a sigma of 3.79 mV and a mean of -0.48 mV, so the 30-sample figure of 3.75 mV is not a lucky draw. A 30-sample sigma lies within 0.74 to 1.26 of the true value 95 % of the time, so with a true sigma of 3.79 mV a fresh draw reads at most 4.8 mV in 95 % of cases. That margin matters, because any change to the layout reorders the devices in the extracted netlist and so redraws the samples.

Where the energy goes
---------------------

``python -m maglatchlib.energy_split NETLIST --corners CORNER ...`` splits the energy bench's figures by part. For each corner it makes one transient run of ``benches/energy_split.sp``, which is the energy bench with each device's channel current saved, and one AC run of ``benches/energy_node_capacitance.sp`` for the hand comparison below. The command sorts the netlist's devices into the pair, the precharge switches, the foot, the two buffer stages and the dummies by their type and terminals. It stops on a device that fits no class and on a class that has no device.

VDD's energy splits into three parts. The output buffers take the current that flows from VDD through the PMOS devices of both stages on both sides. The PMOS pair takes its own current from VDD. The rest holds leakage and the wells, and also what remains of the currents of the capacitors on VDD, which cancel over whole cycles only to within the integration error of the bench's time step. That error is larger than the leakage, so the rest reads slightly below zero at both corners. A copy of the bench with a maximum step of 23 ps instead of 21 ps, run at tt at the same commit, moved the rest by 0.16 fJ, the buffers by 0.1 % and the pair by 0.4 %. Within the pair, the crowbar is the current that passes straight through into the NMOS pair. For each node it is VDD times the integral of the smaller of the PMOS current into the node and the NMOS current out of it, taken while both flow that way.

The kit's PSP model reports a device's channel current (``ids``) above zero whichever way the netlist draws the device, and gives the direction in ``sdint``. The extracted netlist draws about half of its fingers with drain and source swapped, so the split reads both. As a check, the command works out the precharge rails' energy from the precharge switches' currents, and the VDD and clock parts by an integration of its own. It stops if any of these, or their total, differs by more than 0.5 % from the figures that the energy bench prints in the same run.

``tests/test_energy_split.py`` holds the classification on a made-up netlist, the sign of the saved currents against 0 V sources in series, and the split of a latch whose nodes are held by sources, so that every part is known. That split reads back within 1 %, with the smaller current at one node in the PMOS pair and at the other in the NMOS pair.

The tables come from the extracted netlist of the chosen size, made with ``signoff extract signoff/latch.toml latch`` and run with ``python -m maglatchlib.energy_split build/extracted/latch.spice --corners tt ff_hot --folder build/energy_split --workers 2 --table doc/latch_energy_split_table.rst`` at commit d7c7604. Only tt and ff_hot were run.

.. include:: latch_energy_split_table.rst

The crowbar is the largest part of VDD's energy, narrowly at tt and by far at ff_hot. At ff_hot it takes two thirds of the pair's energy, and it accounts for most of the energy that ff_hot adds over tt. This fits the fast corner's lower PMOS threshold, which turns the pair on earlier in the dip, while the NMOS pair and the foot still conduct. The output buffers take about a sixth of the total at both corners.

The node part is the energy that charges A and B in a decision. In the run it is the precharge rails' energy plus the pair's energy less its crowbar. The hand calculation takes C_A and C_B as the node's wiring plus its device capacitance. The wiring is the sum of the extracted netlist's wiring capacitors on the node, where the capacitor between A and B counts for both. The device capacitance is the mean AC capacitance of the node across its swing, on the netlist without its wiring, with the node's precharge rail and F moving with it. The loser climbs from its lowest level through its rail and the winner from the lowest level of its dip through the PMOS pair, both to 1.2 V, so each decision costs

::

    E = VDD · (C_loser · (VDD - V_loser) + C_winner · (VDD - V_winner))

The lowest levels come from the same run, and each node is weighed by the decisions it won and lost. The hand figure lies below the run at both corners, further at ff_hot. It leaves out node F, which the rails recharge through the NMOS pair to its precharge level in every decision, the device capacitance between the node and its rail or F, which the measurement moves with the node, and leakage from the rails while the latch precharges. It also counts the capacitor between A and B at the full swing of both nodes, while in the run the precharge moves much of its charge from one rail to the other.

First buffer stage
------------------

A symmetric first buffer stage switches near the common mode at which both nodes sit while they regenerate, so the winner's chain could switch and switch back in every decision. ``python -m maglatchlib.buffer_study NETLIST`` tests that on the extracted cell. ``benches/common_mode.sp`` finds the lowest common mode of A and B before they part by 100 mV, at the five corners of the specification and at sf and fs, cold and hot. ``benches/inverter_threshold.sp`` finds a first stage's switching threshold at the same corners. For each first-stage size, the command puts the size into a copy of the netlist and runs the energy bench at tt and ff_hot, the ``regen`` bench at ss_cold and ``benches/chain.sp`` at tt, ss_cold, ff_hot, sf_cold and fs_cold. The chain bench lets A win by 1 mV and reads the peak of the winner's first-stage output NA, the lowest level of its output QA, and the loser's output delay from the release to QB at half the supply. The resized devices take their junction areas from the kit model rather than the layout, which leaves the present size's figures unchanged to 0.1 fJ.

``tests/test_buffer_study.py`` holds the threshold against the operating point of a self-biased inverter within 2 mV, the lowest common mode against the tied latch's trip voltage within 20 mV, and the chain bench against a planted first stage whose threshold of 0.72 V makes the winner's chain switch.

The tables come from ``make buffer-study`` on the chosen size, as their first line records.

.. include:: latch_buffer_study_table.rst

The winner's chain does not switch in this cell. With the present 0.3/0.13 µm stage its NA peaks at 0.095 V and its QA stays at 1.19 V or above at all five chain corners, although the stage's threshold lies up to 28 mV above the lowest common mode at six of the nine corners. At a 1 mV input the nodes leave the common mode before the first stage can follow.

A skewed first stage therefore has little to save, and its gate capacitance loads A and B. Only the sizes with a long, narrow PMOS and an NMOS of 0.5 µm or more keep the threshold below the common mode at all nine corners, with their least margin at ss_cold. They add 1.4 to 13.4 fJ at ff_hot and 0.9 to 3.0 ps of tau at ss_cold, and they slow the loser's output to between 0.7 and 1.5 ns. The one size that saves energy, 1.5 fJ at ff_hot, misses the threshold condition by 11 mV at ss_cold. The cell keeps its symmetric 0.3/0.13 µm first stage.

Why the energy row stays open
-----------------------------

The energy row misses at every corner in every attempt. At ff_hot the chosen size reads 152.1 fJ, of which 85.4 fJ come from VDD, 56.6 fJ from the precharge rails and 10.0 fJ from the clock pin (the bench's own parts, from the same run).

.. list-table:: Energy of the chosen size in fJ, schematic netlist against extracted netlist
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Netlist
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - schematic, no wiring (``signoff sim signoff/latch.toml energy --schematic``)
     - 83.9
     - 72.5
     - 85.3
     - 86.9
     - 104.1
   * - extracted (``signoff run signoff/latch.toml``)
     - 127.3
     - 111.9
     - 132.0
     - 127.3
     - 152.1

Three facts make the row unreachable by sizing in this layout.

* The wiring adds 39 to 48 fJ at every corner. In the chosen size's extracted netlist each node carries 11.8 fF of wiring, 6.3 fF of it between A and B, which counts twice in the differential mode. Sizing does not move it, since attempts 0 to 4 all have 27.4 to 27.9 fF of wiring in all.
* Without any wiring, the chosen size still reads 104.1 fJ at ff_hot. The loser's node is recharged from its precharge rail and the winner's climbs back from the common mode through the PMOS pair, so each decision charges the node capacitance about 1.6 times, and the node's device capacitance alone is 20.1 fF at tt (the hand calculation of ``tests/test_energy.py``).
* The NMOS pair's area is the only large device capacitance left to trade, and it trades against the offset. From attempt 3 to attempt 4, 0.8 µm less NMOS width saved 10 fJ at ff_hot and raised the 30-sample sigma from 3.75 to 4.60 mV. Closing the remaining 52 fJ that way would take about 4 µm from a 6.4 µm device, where the offset sigma, scaled from 3.79 mV as one over the square root of the area, would reach about 6 mV.

The levers that remain are the wiring and the crowbar, not the sizes. Less wiring on A and B, with no A-B coupling, takes energy from every part of the node charge. The crowbar through the pair is 41.7 fJ at ff_hot (the split above), and no sizing of the pair has moved it far, since it follows the node capacitance and the overdrive at the trip point. A skewed first buffer stage is no lever in this cell (the section above). Even with no wiring, the chosen size misses at ff_hot, so the levers together must also take about 5 % from the devices. The energy row therefore stays on the pending list with its figures above. The plan gives the offset row precedence where the two cannot both hold, since the offset sets the sensor's range without trim.

Planted faults
--------------

Two faults in ``signoff/latch.toml`` show that the rows and LVS catch the errors they are meant to. Each is a patch under ``tests/faults/`` that ``signoff run`` applies to a copy of the project, rebuilds with ``make build`` and runs against its target. ``tests/test_faults.py`` checks that each patch still applies to the tree without fuzz.

.. list-table:: Faults, from ``signoff run signoff/latch.toml`` at the chosen size
   :header-rows: 1
   :widths: 26 34 40

   * - Fault
     - Planted as
     - Caught by
   * - ``missized_cross_device``
     - MN1 at half width, 3.2 / 0.18 µm with two fingers, in the schematic and the layout, where one of its finger pairs is drawn as a shorted dummy pair
     - offset_3sigma, with a mean ± 3 sigma of -60.3 to -31.3 mV
   * - ``precharge_drain_open``
     - the drain of MPA left unconnected in the layout only
     - LVS, which finds node A one PMOS source or drain short

The clean design passes both targets, so the locked rows ``latch:faults:missized_cross_device`` and ``latch:faults:precharge_drain_open`` are not on the project's pending list.
