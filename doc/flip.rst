Flip-probability bench
======================

The sensor reads an imbalance between A and B as the probability that the latch decides for A, counted over many cycles. The flip bench measures that curve on the extracted latch with transient noise, fits a normal CDF to it, and gives the noise and p_zero rows of the specification their figures. It is the ``flip`` bench of ``signoff/latch.toml`` and runs at all five corners in CI.

Running the bench
-----------------

Under ``signoff`` the bench is the command ``python -m maglatchlib.flip``, which ``signoff`` starts once for each corner with the corner's header and the extracted netlist. To run it alone, type

::

    signoff sim signoff/latch.toml flip

To run one corner on a netlist of your own, outside ``signoff``, type

::

    python -m maglatchlib.flip --netlist build/extracted/latch.spice --corner tt --folder build/flip

.. list-table:: Options outside signoff
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--form long``
     - 700 decisions at each main level in place of 250, with every seed offset by 1000, for the study (``make flip-long``)
   * - ``--zero-cycles N``
     - decisions at 0 V, 1000 by default at tt and none elsewhere
   * - ``--workers N``
     - ngspice runs side by side, 2 by default when the zero-input decisions are run
   * - ``--axis current``
     - the sensor axis, with a differential current switched on at release in place of PREA - PREB
   * - ``--energy``
     - the energy bench at zero input with this corner's noise sources, in place of the curve
   * - ``--check N``
     - N early-stopped decisions against the same decisions run to the full strobe, in place of the curve (``make flip-check``)

How the bench sizes its noise
-----------------------------

ngspice has no device noise in a transient, so the bench adds noise sources whose densities come from ``.noise`` runs on the same netlist at the same corner. Each step is a deck in ``benches/``.

.. list-table:: Sizing steps
   :header-rows: 1
   :widths: 24 76

   * - Deck
     - What it gives
   * - ``regen.sp``
     - tau, from which the sample time NT is tau / 5
   * - ``flip_precharge.sp``
     - with CLK low, the noise at A referred to PREA at 100 MHz (the rails' density S_v), the capacitance C_p between A and B, and the switch's conductance G at A
   * - ``flip_metastable.sp``
     - with CLK high and a noiseless 1 S conductance holding A and B at the trip voltage, the noise referred to a current between A and B at 1 GHz (the density S_i) and the capacitance C_m between A and B
   * - ``flip_growth.sp``
     - the growth g(t) of a small input from the release, from two copies of the latch with opposite inputs, and its integrals W of 1/g² and I of 1/g

The transient deck ``benches/flip.sp`` takes its noise sources from ``benches/flip_sources.inc``, which the zero-input energy deck shares. It puts a source of rms sqrt(S_v / 2NT) in series with PREA and another with PREB. At A and at B a behavioural current source carries a white current of rms sqrt(S_i / NT), twice the density between the nodes, times a smooth window taken from V(CLK), so that it acts only while CLK is high (finding R1). The rail sources act only while CLK stands more than 0.1 V below VDD, since the switches whose channel noise they carry are off above that. QA is loaded with the counter's 10 fF and QB is unloaded.

Each noise source is a Gaussian ``trrandom`` value held for NT. Its density at low frequency is that of a ``trnoise`` source of the same rms, and it repeats with its seed. ``trnoise`` in the installed ngspice-45 draws anew in every run, whatever ``.option seed`` or ``setseed`` say, which ``tests/test_flip.py`` keeps as a strict expected failure. The bench needs fixed seeds, so it uses ``trrandom``. All four sources share one grid of NT. Breakpoints that lie a femtosecond apart, as a rail grid of 3 NT written as a time gives, cost about 20 timepoints each, and in one trial they stopped ngspice with "Timestep too small".

Decisions
---------

Every decision is its own transient, started from the precharge operating point, as after the 58 ns of precharge in a 16 MHz cycle. The precharge lasts 0.45 ns and CLK then rises. The transient stops once A and B stand half the supply apart, a swing that regeneration cannot undo, and the sign of V(A) - V(B) there is the decision. A is high for a one. A transient that reaches the strobe, 1.2 ns after the release, without that swing is undecided and stops the bench.

``trrandom`` in ngspice-45 keeps its last value from one transient into the next, and the operating point of the next transient uses it (finding R18). The bench therefore holds each rail source off at time zero, so that every decision starts with PREA - PREB at exactly its level. Each decision prints that difference less the rails' set difference, and any value beyond 1 nV stops the bench. The node sources are windowed off while CLK is low, so what they keep does not reach the nodes. Each decision also restarts ngspice's generator with a seed of its own, so its noise depends on that seed alone, whether the transient stops early or runs to the strobe.

``tests/test_flip.py`` runs two decisions in one ngspice run, and the second of them alone with the same seed. The second releases with the same A - B difference to 1 µV in both runs. With the gate at time zero removed by a patch that the test applies to a copy of the benches, the differences part and the start check fails.

``python -m maglatchlib.flip --check 300`` (``make flip-check``) runs 300 decisions at 0 and ±1.5 hand sigmas with early stops, and then the same decisions on the same seeds to the full strobe. Every early decision must give the strobe's verdict, and in the strobe run V(A) - V(B) must cross half the supply one way only.

The fit and the count
---------------------

The bench places its levels where the curve carries most information on sigma, in two steps with every count fixed in advance.

.. list-table:: Decisions at each corner in CI
   :header-rows: 1
   :widths: 22 26 52

   * - Step
     - Levels
     - Decisions
   * - pilot
     - ±1.5 hand sigmas
     - 50 at each level. Sigma comes from the probits of the two counts, each with half a count added each way.
   * - main
     - ±1.57 pilot sigmas
     - 250 at each level, where a decision carries the most information on sigma, 0.61/sigma².
   * - zero input, tt only
     - 0 V
     - 1000, split into two runs side by side

The pilot's sigma has a standard error of about 15 %. In the CI run of commit 2c26f08 it read between 12 % under and 1 % over the fitted sigma, so the main levels stood at ±1.39 to ±1.59 fitted sigmas, where a decision carries at least 96 % of the most information. ``maglatchlib.fit.flip_fit`` fits the normal CDF to the pilot and main counts by maximum likelihood and gives its mean and sigma with their standard errors. The counts go to ``counts.txt`` in the run folder. Each part of a run has a seed of its own, and decision n of part k draws with seed k × 100000 + n. The long form adds 1000 to k.

The fit and the zero-input count are separate figures. The fit takes no zero-input decision, so ``p_zero_fit_pct``, the fitted curve at 0 V, is an estimate apart from the count ``p_zero_pct``, and ``p_zero_gap_se`` gives their distance in combined standard errors.

.. list-table:: Figures
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``noise_mv``, ``noise_se_mv``, ``noise_se_pct``
     - sigma of the fitted curve, judged by the noise row, and its standard error in mV and in percent of sigma, judged by the project's row ``noise_se``
   * - ``fit_offset_mv``, ``fit_offset_se_mv``
     - mean of the fitted curve, the input at which A and B win equally often
   * - ``pilot_noise_mv``
     - the pilot's sigma, which placed the main levels
   * - ``p_zero_pct``, ``p_zero_se_pct``, ``ones``
     - at tt only, the share of ones in the 1000 decisions at 0 V and its binomial standard error, judged by the p_zero row
   * - ``p_zero_fit_pct``, ``p_zero_fit_se_pct``, ``p_zero_gap_se``
     - at tt only, the fitted curve at 0 V with its standard error from the fit's covariance, and the count less the fit over their combined standard error
   * - ``hand_noise_mv``, ``hand_precharge_mv``, ``hand_regeneration_mv``, ``hand_noise_tau_mv``
     - the hand calculation of the next section
   * - ``release_noise_mv``, ``ktc_mv``, ``precharge_time_ps``
     - the sampled difference A - B at the release over all decisions, sqrt(kT/C_p), and the precharge time constant 2C_p/G
   * - ``current_density_pa``, ``voltage_density_nv``, ``nt_ps``
     - the densities in pA/√Hz and nV/√Hz and the sample time that sized the sources
   * - ``decisions``, ``timepoints``, ``timepoints_per_decision``, ``cpu_per_decision_s``, ``timepoint_us``
     - the run's size, and its CPU time per decision and per timepoint, from the ngspice runs' own CPU time

Hand calculation
----------------

The figures of this section come from the flip bench's logs of ``signoff run signoff/latch.toml`` at commit 2c26f08, unless a paragraph names another run.

The rail sources reach each node through the switch's conductance G, and the difference A - B sees C_p. They leave a difference of variance S_v G / (4 C_p) at the release. A white current of one-sided density S_i between the nodes, injected at time s after the release, counts as 1/g(s) of itself at the release, which adds S_i W / (2 C_m²). Growth as exp(t/tau) from the release would give W = tau/2 and the plain form S_i tau / (4 C_m²), which ``hand_noise_tau_mv`` uses. The latch first falls through the NMOS pair, where the difference grows slowly, so W is 65 ps at tt against tau/2 = 17 ps. The calculation gives the pair its metastable density over the whole of W, as the bench does, so it checks how the bench sizes its sources and not the cell's own noise.

Each part was checked alone on the previous size, attempt 7, and not again on this one. There a run at tt with the pair's sources turned off read a sigma of 0.55 ± 0.07 mV against 0.64 mV from the rails' part, and one with the rails' sources turned off read 0.95 ± 0.10 mV against 0.97 mV from the pair's part with W. These were runs of 7 levels of 40 decisions with ``trnoise`` sources, from a scratch script that is not in the repository.

Which term decides ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~

ss_hot has the highest hand figure of the five corners, and there the pair's part of the bench's figure decides. It gives 0.97 mV of the hand figure of 1.17 mV, 68 % of its variance, against 0.66 mV from the rails. The slow first fall through the NMOS pair gives W = 86 ps against tau/2 = 22 ps, so the pair's noise acts over nearly four times the span that tau alone would give. The rails' part follows the kit's PMOS model, whose channel noise at zero drain voltage is 1.89 times 4kT·g_ds (the last check below). With the textbook 4kT·g_ds, the rails' variance would be 1/1.89 of what it is, and the CI figure of 1.282 mV at ss_hot would read 1.20 mV, since sqrt(1.282² - 0.662² × (1 - 1/1.89)) = 1.20. The bench's figure at ss_hot therefore turns on the pair's sources, and then on the kit's switch noise model.

Results
-------

The figures come from the flip bench of ``signoff run signoff/latch.toml`` at commit 2c26f08, on the chosen latch, attempt 12 of the latch study. The seeds are fixed, so every run of that bench on the same netlist gives the same figures.

.. list-table:: Noise, offset and hand calculation, CI form
   :header-rows: 1

   * - Corner
     - noise_mv
     - noise_se_mv / noise_mv
     - pilot_noise_mv
     - fit_offset_mv
     - hand (mV)
     - hand, tau only (mV)
     - release_noise_mv
     - ktc_mv
   * - tt
     - 1.031 ± 0.055
     - 5.3 %
     - 0.91
     - -0.03 ± 0.08
     - 0.98
     - 0.70
     - 0.56
     - 0.41
   * - ss_cold
     - 0.825 ± 0.043
     - 5.3 %
     - 0.84
     - -0.08 ± 0.07
     - 0.83
     - 0.62
     - 0.51
     - 0.37
   * - ss_hot
     - 1.282 ± 0.068
     - 5.3 %
     - 1.16
     - 0.14 ± 0.10
     - 1.17
     - 0.82
     - 0.65
     - 0.48
   * - ff_cold
     - 0.924 ± 0.049
     - 5.3 %
     - 0.85
     - 0.13 ± 0.07
     - 0.86
     - 0.61
     - 0.47
     - 0.36
   * - ff_hot
     - 1.302 ± 0.069
     - 5.3 %
     - 1.18
     - 0.00 ± 0.10
     - 1.14
     - 0.81
     - 0.66
     - 0.48

``noise_mv`` bounds the width of the cell's flip curve from above, for the reason that the last section gives. The noise row (at most 1.5 mV) is met at every corner. Its worst figure, at ff_hot, lies 2.9 of its standard errors under the limit, and the figure at ss_hot 3.2. The project's row ``noise_se`` holds the standard error to at most 6 % of sigma at every corner, and is met with 5.27 to 5.33 %. The long form of the study (``doc/latch_study.rst``) draws other noise on the same sizes.

The p_zero row is met at tt with 49.1 ± 1.6 % (491 ones in 1000). The curve fitted without those decisions gives 51.3 ± 3.0 % at 0 V, 0.66 combined standard errors above the count. In the long form (``make flip-long`` at commit 2c26f08) the count of 48.6 ± 1.6 % (486 ones in 1000) lies 0.18 combined standard errors below the fit's 49.2 ± 2.7 %. The review of commit 1fa8dbc, on the size of attempt 7, found the fit above the count, 59.5 % against 54.8 ± 1.1 %, 2.8 standard errors apart, with the bench's earlier levels and its carried-over rail noise. On this size both runs give gaps of the review's sign and within 0.7 standard errors, which sampling explains, and on attempt 7 the bench's two runs gave gaps of both signs within 1.3. The cause of the review's larger gap has not been found. The count is the figure that the p_zero row judges. It agrees with the layout's systematic offset, -0.024 mV with QA loaded from the ``load_shift`` bench, which with the fitted sigma of 1.031 mV gives 50.9 %, 1.2 standard errors of the count above it.

Checks of the noise model
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Check
     - Outcome
   * - A source sized by the rule gives its variance (``tests/test_flip.py``)
     - Behind an RC of 25 NT, both a ``trnoise`` and a ``trrandom`` source of sqrt(S / 2NT) give S / 4RC within 10 %.
   * - noise_mv at tt against the hand calculation
     - 1.031 ± 0.055 mV against 0.98 mV, 5 % above it, and 0.70 mV from tau alone.
   * - p_zero_pct against the curve fitted without the zero-input decisions
     - 49.1 ± 1.6 % against 51.3 ± 3.0 %, 0.66 combined standard errors apart (the Results section).
   * - Early stops against the full strobe (``make flip-check`` at commit aa48391, on the size of attempt 7, not rerun on this size)
     - 300 decisions at tt and 300 at ss_hot each give the strobe's verdict, with the same A - B difference at release to the printed digit. A decision took 458 against 935 timepoints at tt and 408 against 736 at ss_hot.
   * - The release difference after a previous decision (``tests/test_flip.py``)
     - Equal to the same decision's alone, to 1 µV. A patch that lets the rails' noise reach them at time zero makes the two differ, and the start check fails.
   * - The sampled difference at release against sqrt(kT/C) (finding R1)
     - Not met. At tt 0.56 mV against 0.41 mV, 36 % above, and 30 to 40 % above at the other corners. At tt it lies within 2 % of the 0.57 mV that the rails' density gives. The kit's PMOS model makes more channel noise at zero drain voltage than a conductance in thermal equilibrium. At the switch's size and bias its density is 1.89 times 4kT·g_ds (``tests/test_flip.py``), and the square root of that is the 37 % by which the bench's precharge noise exceeds kT/C. The current sources are windowed, so this is not the failing case of R1.

Sensor axis
-----------

This section belongs to the previous size, attempt 7, and was not rerun on this one. ``python -m maglatchlib.flip --netlist build/extracted/latch.spice --corner tt --axis current --zero-cycles 0 --folder build/flip_current`` at commit 46795ea counts the same curve against a differential current dI switched on at release, half into A and half out of B, with the pilot and main levels of the CI form. The fit gives a sensor-referred noise of 0.420 ± 0.023 µA and an offset of -0.106 ± 0.037 µA. A current switched on at release is worth I / (2 C_m) of precharge difference, where I, the integral of 1/g, is 111 ps at tt, which gives 2.54 mV per µA. The sigmas of the two curves in CI form on attempt 7 give 1.311 / 0.420 = 3.12 ± 0.24 mV per µA, 23 % above the calculation and 2.4 of its standard errors away. The cause of the gap has not been found. On this size the CI run prints the calculation alone, ``current_factor_mv_per_ua``, 1.48 mV per µA at tt from I = 83 ps, and the current curve has not been counted.

Energy at zero input
--------------------

This section belongs to the previous size, attempt 7, and was not rerun on this one. ``python -m maglatchlib.flip --netlist build/extracted/latch.spice --corner tt --energy --folder build/flip_energy`` at commit 46795ea runs ``benches/energy_noise.sp``, the energy bench's 16 cycles at zero input with the flip bench's noise sources, for finding R3. It reads 110.9 fJ per decision (VDD 56.7, PREA and PREB 46.8, CLK 7.4 fJ) with 10 of the 16 decisions for A, as at commit 3ab78fb. The energy bench in CI, at ±1 mV, reads 109.4 fJ at tt at commit 46795ea, 1.5 fJ or 1.4 % below. On this size it reads 136.5 fJ at tt (``signoff run`` at commit 2c26f08), with no zero-input figure beside it.

Run time
--------

The early stop halves the timepoints of a decision, and the grid that all four sources share keeps them there. The table gives runs of the bench of commit 470fd01, seven levels of 12 decisions, and of the bench of commit 46795ea, a pilot and main pair of 30 decisions each, side by side on one thread each at tt and ss_hot on the extracted cell of the previous size, attempt 7. The CPU seconds are the ngspice runs' own.

.. list-table:: Time per decision, extracted cell, one thread
   :header-rows: 1

   * - Corner
     - Timepoints before
     - CPU s before
     - Timepoints after
     - CPU s after
   * - tt
     - 935
     - 0.55
     - 454
     - 0.245
   * - ss_hot
     - 736
     - 0.45
     - 403
     - 0.225

The CI form takes 600 decisions at each corner and 1000 more at tt, 4000 in all, against 2260 before. On attempt 7, ``taskset -c 0,1 signoff sim signoff/latch.toml flip`` at commit 46795ea took 10 min 7 s and 19.8 CPU minutes, with the latch's whole sign-off run on the machine's other six cores. The bench of commit bd69ab7 took 10 min 55 s and 21.1 CPU minutes for its 2260 decisions. On attempt 7 the CPU time per decision in CI read 0.24 to 0.32 s over the corners, a little above the single runs of the table, which had cores to spare. On this size, in ``signoff run`` at commit 2c26f08, it reads 0.26 to 0.36 s, and the ngspice runs' own CPU time over the five corners adds up to 21.2 minutes, which 2 cores cannot finish in less than 10.6 minutes. The bench's time on 2 cores has not been measured on this size.

What the bench leaves out
-------------------------

The densities are read at one frequency each, 100 MHz for the rails and 1 GHz for the pair.

The pair's sources carry the density of the metastable point from the release on. Through the first fall, while F falls and the common mode leaves VDD, the pair's devices are off or weak and make less noise than that. A noise charge on A or B in that span counts in full at the decision, since it sees the whole growth, as the bench's own W of several times tau/2 shows. ``noise_mv`` therefore bounds the curve's width from above. The project has not measured how far the cell's own width lies below it, so an imbalance worked out from a count with ``noise_mv`` as sigma reads too large, by the ratio of ``noise_mv`` to the cell's own width.

Each decision starts from a settled precharge at its level, so the bench sees no memory of the previous decision, as the 58 ns precharge of the 16 MHz cycle intends. On this size the noise row holds by at least 2.9 standard errors and the p_zero count lies within one of 50 %, so a redraw after a layout change would have to move a figure by about three of its standard errors or more to cross a limit.
