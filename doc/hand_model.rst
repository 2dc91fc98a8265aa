Hand model of regeneration
==========================

``maglatchlib.model`` codes the coupled-inverter equations of the thesis on the digital stochastic magnetic field sensor array, chapter 3 (Digital stochastic sensors). You use it to estimate the regeneration time t_r of the latch and its decision probabilities without a simulation. This document says what the model holds, how it reads the thesis, and how far it agrees with ngspice on the extracted latch.

The model
---------

Every function takes SI units and refuses a nonsensical input with a ``ModelError`` that names the parameter. G1 = H1/C1 is the growth rate of node 1, gamma = C2/C1 the node capacitance ratio, and dI = I1 - I2 the difference of the currents drawn from the two nodes.

.. list-table:: Functions of ``maglatchlib.model``
   :header-rows: 1
   :widths: 36 40 24

   * - Function
     - Gives
     - Thesis
   * - ``gain``, ``transconductance``, ``trip_voltage``
     - G1, H1 and the trip voltage H2 from square-law devices
     - 3.1.2, eqs. 3.26, 3.30, 3.31
   * - ``difference``
     - dV(t) with any dV(0), gamma and dI
     - 3.1.2, eq. 3.40
   * - ``difference_a2``, ``time_a2``
     - case A2, equal capacitances: exponential growth and the logarithmic t_r
     - 3.1.1, eqs. 3.18, 3.19
   * - ``difference_a3``, ``time_a3``
     - case A3, unequal capacitances from dV(0) = 0: the arsinh form of t_r
     - 3.1.1, eqs. 3.20, 3.21
   * - ``difference_b2`` to ``difference_b5``, ``time_b2`` to ``time_b4``
     - cases B2 to B5 with constant currents, and the current form of t_r
     - 3.1.2, eqs. 3.42 to 3.48
   * - ``balancing_current``, ``equivalent_difference``
     - the dI that cancels a dV(0), and the dV(0) that a dI is worth
     - 3.1.2, eq. 3.49 and 3.2.1, eq. 3.68
   * - ``threshold_time``
     - t_r of the general form, found numerically
     - 3.2.1
   * - ``difference_spread``, ``decision_probabilities``, ``metastable_probability_symmetric``
     - the spread of dV(t) and the probabilities of a one, a zero and a metastable result
     - 3.2.1, eqs. 3.54 and 3.61 to 3.71; 3.2.2, eqs. 3.90 and 3.96 to 3.98

Reading of the thesis
^^^^^^^^^^^^^^^^^^^^^

The model follows the thesis's own derivation where a printed equation departs from it. The tests integrate the linearised equations 3.24 and 3.25 numerically and hold ``difference`` against them, so each of these readings is checked.

- The common-mode term of eqs. 3.11, 3.14, 3.20 and 3.21 carries (1/sqrt(gamma) - sqrt(gamma)), the coefficient that eqs. 3.40 and 3.46 print, rather than (1 - sqrt(gamma))/sqrt(gamma).
- The trip voltage is H2 = (VDD - \|Vtp\| + Vtn)/2, which eq. 3.24 gives. Eq. 3.31 prints the sign of \|Vtp\|² the other way.
- Eq. 3.22 draws I1 out of node 1, and node 1's rate pairs V2 with I1. A current drawn from node 1 therefore drives dV = V1 - V2 negative, so each printed dI/H1 term of eqs. 3.39 to 3.48 and of section 3.2 changes sign. Eq. 3.49 is right as printed, and eq. 3.68 gives the dV(0) that dI cancels, which ``equivalent_difference`` returns with the opposite sign.
- Eq. 3.65 is read as Phi((Vr e^(-G1 t) - mu)/sigma), with the mean outside the exponent.

G1 from a transient
-------------------

``maglatchlib.fit.growth_rate(time, difference, low, high)`` fits a straight line to ln\|dV(t)\| over the last stretch of samples with \|dV\| between the two bounds, which may come in either order. It returns the slope G1 and the RMS residual of the fit, and it fails when the waveform never enters the window or holds fewer than five points there. ``first_fall`` and ``last_rise`` give interpolated crossing times, and ``read_columns`` reads an ngspice ``wrdata`` file.

Comparison with the extracted latch
-----------------------------------

The thesis assumes that all four devices of the pair conduct from release. This cell precharges both nodes to VDD, so the nodes first fall through the NMOS pair alone. The comparison therefore starts the model where the simulated common mode first falls through VDD - \|Vtp\|, and takes dV(0) and V(A) there from the waveform (finding R4 of the design review). The PMOS threshold is the kit model's ``vth`` of one finger of the pair at \|Vds\| = VDD/2.

Each corner runs these steps.

1. ``benches/hand_model_op.sp`` ties A to B with the pair enabled, which gives the trip voltage, and reads \|Vtp\|.
2. ``benches/hand_model.sp`` releases the latch with PREA - PREB = 1 mV. The fit of ln\|dV\| from 5 mV to 50 mV after the start gives G1.
3. ``benches/hand_model_ac.sp`` holds A and B at the trip voltage and drives them in antiphase at the frequency G1/2π. The source currents give each node's differential capacitance, C_A and C_B, and the pair's gain H1 - g0. The buffers' Miller load falls with frequency, which is why the probe sits where regeneration works. H1 = G1·C_A then sizes the current term.
4. ``benches/hand_model.sp`` runs the stimuli: PREA - PREB of 0.1, 0.3, 1 and 3 mV; a current dI of 0.1, 0.3 and 1 µA drawn from A from the release on, with PREA = PREB; and C_B/C_A of 0.9 and 1.1 made with a bench capacitor on A or B, with PREA = PREB.
5. The simulated t_r runs from the start to the last rise of \|dV\| through Vr = 100 mV. The model's t_r comes from ``threshold_time`` with the measured dV(0), G1, H1, gamma and V(A) - H2. The aim is an error within 10 %.

To run the comparison on the extracted latch and rewrite the tables below, type

::

    make hand-model

Results
^^^^^^^

The tables below are generated by ``python -m maglatchlib.hand_compare`` in ``make hand-model``. Their first line names the run and the commit of the design.

.. include:: hand_model_table.rst

Every precharge difference and every current meets the aim at the three corners. The worst of them is -4.7 % at ss_hot with 3 mV, and the model's t_r lies a little short in nearly every one of them. The fitted G1 agrees with the small-signal G1 of step 3 within 1.2 % at each corner, and 1/G1 lies within 0.2 ps of the tau that ``signoff run signoff/latch.toml`` prints for the extracted cell at commit 2c26f08, 33.9, 49.2 and 43.4 ps.

The sensor-referred factor, the dV(0) that 1 µA drawn from A is worth, is -1/H1. It is -0.62 mV at tt, -0.92 mV at ss_cold and -0.82 mV at ss_hot.

The four capacitance-ratio cases at tt and ss_hot meet the aim, from -4.0 % to -9.8 %, the last at ss_hot with C_B/C_A = 0.9, close to the aim's edge. A 10 % capacitance imbalance does its work before the start. While only the NMOS pair conducts, the lighter node falls further, by about 10 % of the 0.4 V fall, and the NMOS pair's own feedback adds to it. At tt and ss_hot \|dV\| is already 62 mV to 70 mV at the start, which leaves 11 ps to 20 ps to reach Vr while the common mode is still falling, where the model's constant G1 holds only roughly. The cell of the second sizing round (commit 3eeeb15) read -16.7 % to -21.0 % in the same four cases.

Listed misses
^^^^^^^^^^^^^

The two capacitance-ratio cases at ss_cold have no comparison. There \|dV\| has passed Vr before the start, 122 mV and 110 mV, so the table gives no model time. The thesis's case A3, growth from dV(0) = 0 through the common-mode term alone, does not arise in this cell.

Checks
------

.. list-table:: Tests of the model, the fit and the comparison, from ``make test``
   :header-rows: 1
   :widths: 32 68

   * - Test
     - What it holds
   * - ``tests/test_model.py``
     - Each general form reduces to its special case. Each time inverts its difference in both signs of dV(0) and dI and for gamma on both sides of 1. One value per equation is worked out in a comment, and an RK4 integration of eqs. 3.24 and 3.25 matches ``difference`` within 1e-6. Every refused input names its parameter.
   * - ``tests/test_fit.py``
     - A known exponential of either sign gives its G1 back. Window bounds in both orders agree, a window the data never reach fails, and garbled waveforms and ``wrdata`` files fail.
   * - ``tests/test_hand_compare.py``
     - A linear stand-in for the latch with 30 fF and 0.8 mS per node reads back through the AC bench exactly. At tt on the schematic, the fitted G1 agrees within 5 % with the small-signal G1 and with the ``regen`` bench's tau, the signs of dV(0) follow the stimuli, and the 1 mV and 1 µA cases meet the aim.
