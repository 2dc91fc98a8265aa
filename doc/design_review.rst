Design review table
===================

This table follows the findings of *Design review of the plan*, one row for each. A row gives the case in which the plan as first written would fail, the severity the review gave it, the fix that the plan now carries, and the test or run that shows the fix. A covering test marked "not built yet" comes with a later part of the library.

So far the library builds the latch cell (its schematic, its layout, and DRC, LVS and extraction through ``signoff``), the regen, offset, energy, load_shift and flip benches, the latch study in ``doc/latch_study.rst``, the layout check and four planted faults.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1. Noise current sources act during precharge
     - The white noise currents at A and B stay on while the nodes sit behind the precharge switches, so the noise row reads well above the true figure.
     - high
     - Each current source is a behavioural source, the ``trnoise`` value times a smooth window taken from V(CLK), so it acts only during evaluation.
     - The flip bench prints the sampled difference at release beside sqrt(kT/C) at every corner (``doc/flip.rst``). In ``signoff run signoff/latch.toml`` at commit 2c26f08 it reads 30 to 40 % above, as much as the rails' density from ``.noise`` gives, since the kit's PMOS model makes 1.89 times 4kT·g_ds of channel noise at zero drain voltage. The 10 % aim is not met, and the cause is not the current sources, which are windowed. The pair's sources carry the metastable density through the first fall, where the pair is off or weak, so ``noise_mv`` bounds the curve's width from above (``doc/flip.rst``).
   * - R2. The Verilog-A view cannot draw random noise
     - OpenVAF refuses the random-number functions and ``white_noise`` acts only in ``.noise``, so the model either fails to build or decides the same way every cycle.
     - high
     - The model has a noise input pin, driven in its bench by a ``trnoise`` source sized from the model's noise figure.
     - The bench that compares the model's flip curve with the transistor-level curve. Not built yet.
   * - R3. The energy bench's input sets the crowbar time
     - A large alternating input shortens the crowbar plateau, so the bench reads about 10 fJ per decision below what the cell uses near zero input.
     - medium
     - The input alternates between +1 mV and -1 mV, about one noise sigma.
     - The energy bench alternates at ±1 mV (``benches/energy.sp``). At zero input with the flip bench's noise sources (``python -m maglatchlib.flip --energy``) the cell of the previous size, attempt 7, read 110.9 fJ at tt against that size's CI figure of 109.4 fJ at commit 46795ea (``doc/flip.rst``). The comparison was not rerun on the present size.
   * - R4. The hand model's dV(0) is not the precharge-rail difference
     - The thesis equations assume that all four devices conduct from release, while this cell first falls through the NMOS pair alone and grows dV several times before regeneration starts.
     - medium
     - The comparison starts the model where the simulated common mode crosses VDD - \|Vtp\| and reads dV(0) there from the waveform. The sensor current is switched on at release.
     - The comparison tables in ``doc/hand_model.rst``, from ``make hand-model`` on the extracted cell of commit 2c26f08, and the tests of the model, the fit and the comparison. Every precharge difference and current meets the 10 % aim on t_r at tt, ss_cold and ss_hot. The four capacitance-ratio cases at tt and ss_hot meet it with errors from -4.0 % to -9.8 %. The two at ss_cold have no comparison, since \|dV\| has passed the threshold before the start, and are listed there.
   * - R5. The Pierce margin leaves out the crystal's C0
     - Seen through the crystal's shunt capacitance, the amplifier's negative resistance shrinks by (1 + C0/CL)², so the margin is about half of what the amplifier alone gives.
     - medium
     - The negres bench computes the impedance at the crystal's terminals with C0 = 3 pF in parallel.
     - A hand check of Rn/(1 + C0/CL)² against the bench at one point. Not built yet.
   * - R6. The mis-size fault pins the offset search
     - A halved MN1 gives a systematic offset near the edge of the old ±40 mV search, so samples print the clamp value and the fault catches nothing.
     - high
     - The bisection starts with a ±40 mV bracket and widens it to ±160 mV and then ±640 mV where both ends give the same winner (R21). It prints no ``offset_mv`` where even the ±640 mV bracket gives one winner.
     - ``tests/test_offset.py`` runs the offset bench with a behavioural latch 0.1 mV past ±40 mV and past ±160 mV and gets the offset within half a step, and 0.1 mV past ±640 mV at either end and gets no value. The ``missized_cross_device`` fault in ``signoff/latch.toml`` is in the Findings of the third review, under R21.
   * - R7. A fault whose target row fails has no legal pending row
     - While offset_3sigma fails on the clean design, ``signoff`` asks for a pending row for the fault that the project may not add, so CI cannot pass.
     - high
     - The locked pending list holds ``latch:faults:NAME`` for each of the four faults, and the project keeps a row only while its target does not pass.
     - The faults check of ``signoff run signoff/latch.toml`` at commit 2c26f08, which catches all four faults. Their targets, offset_3sigma, LVS and the project's layout check, pass on the clean design. That run still carried the locked row ``latch:faults:missized_cross_device`` and failed its faults check with "nothing fails under the pending row". The row has since been dropped from ``signoff/pending``, so all four locked rows are off the project's pending list. No run has been made with the list as it now stands.
   * - R8. p_zero on a 400-cycle draw sits too close to its band
     - A systematic offset that the plan allowed puts the true p_zero near the band's edge, so the row fails in about half of all runs.
     - high
     - The row uses 1000 cycles at zero input at tt, the design aims for a systematic offset below 0.1 sigma, and the bench prints the count and standard error beside p_zero.
     - The p_zero row in CI, 1000 decisions at 0 V at tt: 49.1 ± 1.6 % in ``signoff run signoff/latch.toml`` at commit 2c26f08 (``doc/flip.rst``). In the same run the layout's systematic offset from the ``load_shift`` bench, ``offset_unloaded_mv``, is -0.051 mV, and -0.024 mV with QA loaded. That is at most 0.05 sigma of the noise at tt, inside both the 0.1 mV design target and the 0.1 sigma aim.
   * - R9. The regen stimulus is smaller than a tolerated systematic offset
     - At ss, -40 °C a small systematic offset towards B outweighs the 0.1 mV input, V(A) - V(B) never reaches the window, and tau has no value.
     - high
     - The window is taken on \|V(A) - V(B)\| from 5 mV to 50 mV, whichever node wins, and the bench prints the winner.
     - ``tests/test_regen.py``, which runs the regen bench with the input reversed and QA and QB loaded alike. A second case loads QA alone with 5 fF, and both inputs give 28.7 ps on the schematic at tt with the sizes of commit 2c26f08 (``python -m pytest tests/test_regen.py -k reversed``).
   * - R10. Energy and offset cannot both be met by sizing alone
     - The product sigma² × E has a lower bound set by the NMOS gates, and the starting size after extraction already sits near the most that both rows allow.
     - high
     - The study sizes for the energy row at ff, 125 °C after extraction first and takes the lowest offset that leaves. The evaluation phase is 4 ns of each 62.5 ns cycle. The study reports sigma² × E at every corner and keeps a record of attempts for each row that misses.
     - The energy and offset rows in CI, and ``doc/latch_study.rst``, which records thirteen sizes, attempts 0 to 12, in two layouts, and their products of energy with sigma² and noise². In ``signoff run signoff/latch.toml`` at commit 2c26f08 the offset rows are met, and the energy row is missed at every corner, with 160.5 fJ at ff, 125 °C. Every attempt misses it at ff, 125 °C, and it stays on the pending list as unmet. Without wiring the same sizes read 121.2 fJ at ff, 125 °C (``signoff sim signoff/latch.toml energy regen --schematic`` at commit 2c26f08), so at this size no wiring lets the row hold.
   * - R11. tau at ss, -40 °C fails after extraction at the starting size
     - Wiring capacitance takes tau at the cold slow corner past its 60 ps limit.
     - medium
     - The latch schematic draws the NMOS pair at L = 0.18 µm with W·L kept, and the regen window runs from 5 mV to 50 mV.
     - The tau row at ss_cold in CI, met at 49.2 ps after extraction in ``signoff run signoff/latch.toml`` at commit 2c26f08. The latch study found the PMOS pair's width at its shortest length to be the lever at that corner, and later the cut of the A-B coupling.
   * - R12. The offset model leaves out terms that do not scale with the NMOS area
     - PMOS threshold mismatch and the kit's length mismatch add offset that does not shrink as the NMOS pair grows, so widening the pair costs energy for little gain.
     - medium
     - Before sizing, the noise-free offset bench runs with one mismatch group at a time (NMOS Vth, PMOS Vth, length, width, mobility).
     - The sensitivity table in ``doc/latch_study.rst``, made by ``python -m maglatchlib.offset_split``. The NMOS threshold carries most of the offset, and the PMOS pair little.
   * - R13. The flip bench's CI budget has no margin
     - ``trnoise`` forces several timepoints per noise sample, so the short form at NT = tau/10 may not finish within its CI budget on two cores.
     - medium
     - The cycle is 4 ns or less and NT is tau/5. The time per timepoint is measured on the first extracted cell before the cycle counts are fixed, and the corners are balanced across the cores.
     - The time per decision is measured on the extracted latch at every corner. Each decision stops once it is decided, and the 1000 decisions at 0 V run in two parts. On the previous size, attempt 7, a decision took about 460 timepoints at tt against 935 to the strobe, and the CI form of 4000 decisions took 10 min 7 s on 2 cores at commit 46795ea, within the 12 minutes of its budget. In ``signoff run signoff/latch.toml`` at commit 2c26f08 a decision takes 511 timepoints on average at tt, and the ngspice runs' CPU time adds up to 21.2 minutes, at least 10.6 minutes on 2 cores. The time on 2 cores was not measured on this size (``doc/flip.rst``).

Cases from the second review
----------------------------

The second review of the design raised the cases below. Each row gives the case's status and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 16 36 16 32

   * - Case
     - Failing case
     - Status
     - Covering test or run
   * - Case 1
     - The phase generator cannot make the 4 ns pulse from a 16 MHz clock. Edges of the only system clock are 31.25 ns apart, so a Verilog phase generator cannot end the evaluation pulse after 4 ns or strobe just before. A 31.25 ns pulse raises the hot leakage per cycle from 3.7 fJ to 8.6 fJ by the plan's own leakage figures.
     - not built yet
     - The pending row ``release1:digital:phase_generator`` carries the rule that a transistor-level delay line makes the pulse and the strobe from each 16 MHz edge, signed off over the corners.
   * - Case 2
     - A load on QA alone shifts the zero-input flip probability. With one inverter per node, an unloaded QB rises faster than a loaded QA while both nodes sit below the inverters' threshold, and the gate-drain capacitance kicks the nodes apart.
     - fixed
     - The cell buffers each node with two identical inverters, so that both nodes see the same load. The project's row ``load_shift`` on the extracted cell holds the offset shift from 10 fF on QA alone within 0.1 mV, and the flip bench will load QA alone.
   * - Case 3
     - One trim setting per column leaves most cells stuck at 0 or 1. After a column's mean offset is nulled, each cell keeps nearly the full cell-to-cell offset sigma, and only about a third of the cells lie close enough to zero for a useful flip probability.
     - not built yet
     - The pending row ``release2:cell:array8x8_trimmed`` carries the rule that the array stores a trim code for each cell and counts one row at a time, with each column's DAC loaded with the selected cell's code before the first release.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R14. tau at ss, -40 °C cannot reach 60 ps through the A-B coupling alone
     - The first extracted cell reads 79.8 ps at ss, -40 °C, and removing all coupling between A and B would still leave about 61 ps.
     - high
     - tau at ss, -40 °C after extraction is a sizing constraint of equal rank with the energy at ff, 125 °C, and each attempt is extracted before its Monte Carlo.
     - The tau row at every corner in CI, met at 49.2 ps at ss, -40 °C in ``signoff run signoff/latch.toml`` at commit 2c26f08, and the thirteen attempts, 0 to 12, of ``doc/latch_study.rst``. The second round cut the A-B coupling from 6.3 to 3.0 fF, which took tau down by 13 to 14 %, and spent that margin on a smaller foot.
   * - R15. EN changes on the same clock edge that fires the pulse
     - With ngspice's default bridge delays, EN reaches mid-rail about 1.5 ns after the edge that also fires CLK, so a window's first pulse is a runt and its last is cut short.
     - high
     - EN and the counter's clear and enable change on the falling CK edge, the pulse generator retimes EN while CK is low and gates STB with it, and the mixed-signal bench sets its bridge delays.
     - ``tests/test_pulse_windows.py`` runs the pulse generator's schematic with windows of 1, 2 and 50 cycles at the five corners and finds exactly that many full pulses and strobes, and none outside the windows (``doc/pulse_gen.rst``). The phase generator and the mixed-signal bench are not built yet.
   * - R16. Both output chains switch in every cycle
     - A symmetric first buffer stage switches above the common mode at which both nodes sit through the fall, so both chains switch and the winner's switches back.
     - medium
     - The first buffer stage is skewed so that its threshold lies below the latch's lowest common mode at every corner.
     - The buffer study of ``doc/latch_study.rst`` (``make buffer-study``), run at the five corners and at sf and fs on the extracted cell of the chosen size (design at commit 8a9dcb6). The winner's first-stage output peaks at 0.071 V at most and its QA stays at 1.19 V, so only the loser's chain switches with the symmetric 0.3/0.13 µm stage, whose threshold lies 26 mV above the lowest common mode at ss, -40 °C. No skewed size keeps the threshold below the common mode at every corner and saves energy. The sizes that save energy, at most 1.4 fJ at ff_hot, stay 9 to 37 mV above it at ss or sf, -40 °C, and the one stage that the buffer rows can draw and that clears it, by 12 mV, adds 6.3 fJ. The cell keeps the symmetric stage, and the fix as written, a skewed stage, is not built.

Findings of the third review
----------------------------

Review runs on the extracted cell of commit 1fa8dbc, the size of attempt 7, took more draws than CI does, and the failing cases below give their figures. Over seeds 1 to 200 the offset sigma read 5.03 mV, and four draws of new flip seeds at ss_hot pooled to 1.585 ± 0.054 mV. A second, separately written bisection deck agreed with the offset bench sample by sample, and a second energy deck with the energy bench within 0.9 % at all five corners. The runs also found the carried-over noise of R18 and the circular p_zero agreement of R19. A review of the changed plan then added R21 to R25.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R17. The 30-sample offset rows pass a cell whose sigma sits at the limit
     - Seeds 1 to 30 read 3.63 mV and seeds 1 to 300 read 4.88 mV, so a redraw of the extracted devices fails the row.
     - high
     - The offset rows take 200 samples, and the offset bench takes 7.8 times less CPU time a sample, so that they fit in CI. The third sizing round aims at a 300-sample sigma of at most 4.6 mV.
     - In ``signoff run signoff/latch.toml`` at commit 2c26f08 the offset rows read 3.94 mV and -11.55 to 12.09 mV over seeds 1 to 200, both inside their limits, and their rows have been dropped from the pending list. ``make offset-long`` at that commit reads 4.03 mV over seeds 1 to 300, with a mean of 0.51 mV and a mean ± 3 sigma of -11.57 to 12.59 mV, inside the 4.6 mV aim (``doc/latch_study.rst``). The previous size, attempt 7, read 5.03 mV and -15.49 to 14.67 mV over seeds 1 to 200, and 4.88 mV over seeds 1 to 300.
   * - R18. A trrandom source carries its last value into the next transient
     - Every decision after the first starts its precharge with a random A - B difference, and 8 % of it is left at release at ss_hot, which raises the noise figure by 2 to 3 %.
     - medium
     - Each rail source is held off at time zero, each decision draws with a seed of its own, and every decision prints its start difference less its level, which must lie within 1 nV.
     - ``tests/test_flip.py`` finds the release difference of a decision the same to 1 µV after another decision and alone, and a patch that removes the hold makes the start check fail.
   * - R19. The p_zero agreement of the fit and the count is circular
     - The fit included the 1000 zero-input decisions. Without them the curve at tt predicted 59.5 % against a count of 54.8 ± 1.1 %.
     - low
     - The fit leaves the zero-input decisions out, and the bench prints the fitted curve at 0 V, its standard error and its distance from the count.
     - ``signoff run signoff/latch.toml`` at commit 2c26f08, at tt: a count of 49.1 ± 1.6 % against 51.3 ± 3.0 % from the fit, 0.66 combined standard errors apart, with the fit above the count as in the review. ``make flip-long`` at that commit counts 48.6 ± 1.6 % against 49.2 % from its fit, 0.18 apart. The cause of the review's gap is not found (``doc/flip.rst``).
   * - R20. The pulse is too long at ss, -40 °C, 1.14 V with the passives at wcs
     - 6.32 ns against the 6 ns limit at that crossing.
     - medium
     - The limits file holds four crossings as corners, and the delay is to be centred between the limits.
     - In ``signoff run signoff/pulse_gen.toml`` at commit 2f7098f the pulse row fails at both ss crossings at 1.14 V with the passives at wcs (``doc/pulse_gen.rst``), and it stands on the pending list. The centred delay and the project's crossing table are not built yet.
   * - R21. A ±40 mV offset window loses the mis-size fault's samples
     - The faulted cell's samples lie near -30 to -45 mV, so a ±40 mV window leaves some without a value.
     - high
     - The ±40 mV bracket widens to ±160 mV and then ±640 mV where both ends give the same winner.
     - R6's test, in which offsets 0.1 mV past ±40 and ±160 mV return their value. In ``signoff run signoff/latch.toml`` at commit 2c26f08 the ``missized_cross_device`` fault gives every one of its 200 samples a value, from -44.7 to -20.0 mV with 11 of them in a widened bracket, and offset_3sigma catches it with a mean ± 3 sigma of -46.51 to -16.34 mV. offset_3sigma passes on the clean cell at this size, so the fault counts as caught, and its locked row has been dropped from the pending list (R7).
   * - R22. The CI budget table adds up to 62 minutes
     - The budget's lines summed to 62 minutes on 2 cores with the pulse generator at 5 of its 9 corners.
     - high
     - Every line is costed at its locked corner count.
     - The CI time on 2 cores, which each closing note gives. The flip bench's share is in ``doc/flip.rst``.
   * - R23. A noise aim of 1.4 mV sits only 1.2 standard errors inside the limit
     - At a 6 % standard error, a cell with a true 1.4 mV at ss_hot reads over 1.5 mV in 12 % of draws.
     - medium
     - A design holds the noise row by two of its standard errors at every corner, about 1.34 mV in CI, and reads at most 1.40 mV in the long form.
     - ``noise_se_mv`` at every corner in CI and the row ``noise_se`` (R24), and the long form in ``doc/latch_study.rst``. The present size meets the aim. In ``signoff run signoff/latch.toml`` at commit 2c26f08 it holds the noise row by at least 2.9 standard errors at every corner, the least at ff_hot with 1.302 ± 0.069 mV, and ``make flip-long`` at that commit reads at most 1.214 ± 0.040 mV, at ss_hot. The previous size, attempt 7, read 1.513 ± 0.083 mV at ss_hot in CI.
   * - R24. The flip levels come from a hand sigma that is about 40 % low
     - Levels at ±1 to ±2 hand sigmas sit where a decision carries about 0.35 of the best information on sigma, so a 6 % standard error needs about 800 decisions a corner.
     - medium
     - A pilot of 100 decisions at ±1.5 hand sigmas gives a sigma, and the main 500 decisions sit at ±1.57 times it, every count fixed in advance.
     - The project's row ``noise_se`` in CI, which holds the standard error of sigma to at most 6 % of it at every corner and reads 5.27 to 5.33 % in ``signoff run signoff/latch.toml`` at commit 2c26f08. The main levels stood at ±1.39 to ±1.59 fitted sigmas (``doc/flip.rst``).
   * - R25. The Pierce swing formula understated the swing about 5.5 times
     - The plan gave the swing as 2·I_bias/(ω·C1), while the loop sets the fundamental current to the critical transconductance times the swing.
     - low
     - The swing is about 2·I_bias/0.29 mS, limited by the supply.
     - The oscillation bench's amplitude against this estimate. Not built yet.
