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
   * - ``--cycles N``
     - decisions at each input level, 36 by default
   * - ``--levels K``
     - input levels, 7 by default
   * - ``--zero-cycles N``
     - decisions at 0 V, 1000 by default at tt and none elsewhere
   * - ``--workers N``
     - ngspice runs side by side, 2 by default when the zero-input decisions are run
   * - ``--axis current``
     - the sensor axis, with a differential current switched on at release in place of PREA - PREB
   * - ``--energy``
     - the energy bench at zero input with this corner's noise sources, in place of the curve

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

The transient deck ``benches/flip.sp`` takes its noise sources from ``benches/flip_sources.inc``, which the zero-input energy deck shares. It puts a source of rms sqrt(S_v / 2NT) in series with PREA and another with PREB. At A and at B a behavioural current source carries a white current of rms sqrt(S_i / NT), twice the density between the nodes, times a smooth window taken from V(CLK), so that it acts only while CLK is high (finding R1). QA is loaded with the counter's 10 fF and QB is unloaded.

Each noise source is a Gaussian ``trrandom`` value held for NT. Its density at low frequency is that of a ``trnoise`` source of the same rms, and it repeats with its seed. ``trnoise`` in the installed ngspice-45 draws anew in every run, whatever ``.option seed`` or ``setseed`` say, which ``tests/test_flip.py`` keeps as a strict expected failure. The bench needs fixed seeds, so it uses ``trrandom``.

Decisions and the fit
---------------------

Every decision is its own transient, started from the precharge operating point, as after the 58 ns of precharge in a 16 MHz cycle. The precharge lasts 0.45 ns, more than three time constants of the switch and node, and the bench reads QA and QB 1.2 ns after the release. QA high and QB low is a one. Outputs that agree or stand near mid-rail are undecided and stop the bench. A decision takes about 930 timepoints at tt.

The input levels lie evenly across ±3 hand sigmas (the next section), seven levels of 36 decisions at every corner. At tt the bench adds 1000 decisions at 0 V, split into two runs side by side with seeds 1 and 2. ``maglatchlib.fit.flip_fit`` fits the normal CDF to all counts by maximum likelihood and gives its mean and sigma with their standard errors. The counts go to ``counts.txt`` in the run folder.

.. list-table:: Figures
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``noise_mv``, ``noise_se_mv``
     - sigma of the fitted curve and its standard error, judged by the noise row
   * - ``fit_offset_mv``, ``fit_offset_se_mv``
     - mean of the fitted curve, the input at which A and B win equally often
   * - ``p_zero_pct``, ``p_zero_se_pct``, ``ones``
     - at tt only, the share of ones in the 1000 decisions at 0 V and its binomial standard error, judged by the p_zero row
   * - ``p_zero_fit_pct``
     - at tt only, the probability that the fitted curve gives at 0 V
   * - ``hand_noise_mv``, ``hand_precharge_mv``, ``hand_regeneration_mv``, ``hand_noise_tau_mv``
     - the hand calculation of the next section
   * - ``release_noise_mv``, ``ktc_mv``
     - the sampled difference A - B at the release over all decisions, and sqrt(kT/C_p)
   * - ``current_density_pa``, ``voltage_density_nv``, ``nt_ps``
     - the densities in pA/√Hz and nV/√Hz and the sample time that sized the sources
   * - ``decisions``, ``timepoints``, ``timepoint_us``
     - the run's size and its time per timepoint on one thread

Hand calculation
----------------

The rail sources reach each node through the switch's conductance G, and the difference A - B sees C_p. They leave a difference of variance S_v G / (4 C_p) at the release. A white current of one-sided density S_i between the nodes, injected at time s after the release, counts as 1/g(s) of itself at the release, which adds S_i W / (2 C_m²). Growth as exp(t/tau) from the release would give W = tau/2 and the plain form S_i tau / (4 C_m²), which ``hand_noise_tau_mv`` uses. The latch first falls through the NMOS pair, where the difference grows slowly, so W is 87 ps at tt against tau/2 = 20 ps.

A run at tt with the pair's sources turned off read a sigma of 0.55 ± 0.07 mV against 0.64 mV from the rails' part, and one with the rails' sources turned off read 0.95 ± 0.10 mV against 0.97 mV from the pair's part with W. These were runs of 7 levels of 40 decisions with ``trnoise`` sources, from a scratch script that is not in the repository.

Results
-------

The figures come from ``signoff sim signoff/latch.toml flip`` at commit bd69ab7 on the chosen latch. The seeds are fixed, so every run of that commit gives the same figures.

.. list-table:: Noise, offset and hand calculation
   :header-rows: 1

   * - Corner
     - noise_mv
     - fit_offset_mv
     - hand (mV)
     - hand, tau only (mV)
     - release_noise_mv
     - ktc_mv
   * - tt
     - 1.30 ± 0.14
     - -0.18 ± 0.05
     - 1.16
     - 0.79
     - 0.64
     - 0.46
   * - ss_cold
     - 1.08 ± 0.12
     - -0.08 ± 0.13
     - 0.98
     - 0.70
     - 0.55
     - 0.41
   * - ss_hot
     - 1.60 ± 0.17
     - -0.14 ± 0.18
     - 1.39
     - 0.92
     - 0.76
     - 0.54
   * - ff_cold
     - 1.05 ± 0.12
     - 0.01 ± 0.13
     - 0.99
     - 0.68
     - 0.53
     - 0.41
   * - ff_hot
     - 1.27 ± 0.15
     - -0.41 ± 0.16
     - 1.33
     - 0.91
     - 0.68
     - 0.53

The noise row (at most 1.5 mV) is met at four corners and missed at ss_hot, where the fitted sigma of 1.60 mV lies 0.6 standard errors above the limit. At 36 decisions a level the fit gives sigma to about ±11 %, and the hot corners' sigma lies near the limit. The bench's first form, at commit 3ab78fb with 40 decisions a level and a 0.6 ns precharge, drew other noise and read 1.29 mV at ss_hot and 1.45 mV at ff_hot. The row therefore stays on the pending list with its figure. The p_zero row is met at tt with 55.5 ± 1.6 % (555 ones in 1000), against 55.4 % from the fitted curve at 0 V. The fitted offset of -0.18 mV is 0.14 sigma of the noise, above the plan's design target of 0.1 sigma.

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
     - 1.30 ± 0.14 mV against 1.16 mV, 12 % above it, and 0.79 mV from tau alone.
   * - p_zero_pct against the fitted curve at 0 V
     - 55.5 % against 55.4 %, both above 50 % as the negative offset says.
   * - The sampled difference at release against sqrt(kT/C) (finding R1)
     - Not met. At tt 0.64 mV against 0.46 mV, 38 % above, and 28 to 41 % above at the other corners. At tt it equals the 0.64 mV that the rails' density gives. The kit's PMOS model makes more channel noise at zero drain voltage than a conductance in thermal equilibrium. At the switch's size and bias its density is 1.89 times 4kT·g_ds (``tests/test_flip.py``), and the square root of that is the 37 % by which the bench's precharge noise exceeds kT/C. The current sources are windowed, so this is not the failing case of R1.

Sensor axis
-----------

``python -m maglatchlib.flip --netlist build/extracted/latch.spice --corner tt --axis current --cycles 60 --zero-cycles 0 --folder build/flip_current`` at commit bd69ab7 counts the same curve against a differential current dI switched on at release, half into A and half out of B, at seven levels of 60 decisions. The fit gives a sensor-referred noise of 0.380 ± 0.036 µA and an offset of -0.089 ± 0.040 µA. A current switched on at release is worth I / (2 C_m) of precharge difference, where I, the integral of 1/g, is 111 ps at tt, which gives 2.54 mV per µA. The sigmas of the two curves give 1.30 / 0.380 = 3.4 ± 0.5 mV per µA, 35 % above the calculation and 1.8 of its standard errors away.

Energy at zero input
--------------------

``python -m maglatchlib.flip --netlist build/extracted/latch.spice --corner tt --energy --folder build/flip_energy`` at commit 3ab78fb runs ``benches/energy_noise.sp``, the energy bench's 16 cycles at zero input with the flip bench's noise sources, for finding R3. It reads 110.9 fJ per decision (VDD 56.7, PREA and PREB 46.8, CLK 7.4 fJ) with 10 of the 16 decisions for A. The CI figure of the energy bench at ±1 mV is 109.4 fJ at tt, 1.5 fJ or 1.4 % below.

Run time
--------

On the extracted latch a timepoint takes 0.48 ms on one thread with nothing else running, from a run of 178 decisions at tt with an earlier, uncommitted form of the bench that used ``trnoise`` sources. With a 0.6 ns precharge a decision took about 1,030 timepoints at tt, and the plan's short form, seven levels of 60 decisions at five corners and 1000 at 0 V, came to 3100 decisions and about 26 CPU minutes, more than the 24 core-minutes that a budget of 12 minutes on 2 cores holds. The first form of the bench, with 40 decisions a level, took 12 min 10 s under ``taskset -c 0,1`` (commit 3ab78fb), just over the budget. The bench therefore precharges for 0.45 ns, about 930 timepoints a decision at tt, takes 36 decisions a level, 2260 decisions in all, and splits the 1000 at tt into two runs. ``taskset -c 0,1 signoff sim signoff/latch.toml flip`` at commit bd69ab7 took 10 min 55 s and 21.1 CPU minutes, with other work running on the machine, and 2.10 million timepoints.

What the bench leaves out
-------------------------

The densities are read at one frequency each, 100 MHz for the rails and 1 GHz for the pair, and the pair's density is that of the metastable point while it acts through the whole evaluation, the fall of the common mode included. Each decision starts from a settled precharge, so the bench sees no memory of the previous decision, as the 58 ns precharge of the 16 MHz cycle intends. The noise row at ff_hot and the p_zero row at tt are met with little margin, so a redraw after a layout change can move either past its limit.
