Pulse generator
===============

The ``pulse_gen`` cell makes the latches' evaluation pulse and the counter's strobe from each rising edge of the 16 MHz clock. Digital logic clocked at 16 MHz cannot place a 4 ns pulse or a strobe inside it, so the cell times both with an RC delay at transistor level. EN passes or blocks the pulses, and the cell retimes it while CK is low, so that a window of EN gives whole pulses only.

The schematic is ``xschem/pulse_gen.sch``, flat, with kit devices only. ``make netlists`` writes it to ``build/netlist/pulse_gen.spice``, and ``signoff/pulse_gen.toml`` signs off the layout against it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V core supply and ground
   * - CK
     - input
     - 16 MHz clock, squared
   * - EN
     - input
     - high to pass pulses, low to hold CLK low; change it while CK is low
   * - CLK
     - output
     - evaluation pulse for the latches, high for about 4 ns after each rising CK edge
   * - STB
     - output
     - strobe, rising inside the pulse once the decision has settled; the counter samples QA on it

Design
------

Two inverters buffer CK into ``ckn`` and ``ckb``. From ``ckb`` two branches of an ``rppd`` resistor and a ``cap_cmim`` capacitor delay the clock, and an inverter senses each branch at its switching threshold. The long branch ends the pulse and the short one places the strobe.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Branch
     - Resistor (W by L)
     - Capacitor
     - Use
   * - Rd, Cd
     - 0.5 µm by 52 µm
     - 10 µm by 10 µm
     - ``ddn`` falls about 4 ns after ``ckb`` rises and ends CLK
   * - Rs, Cs
     - 0.5 µm by 30 µm
     - 10 µm by 10 µm
     - ``ds`` rises about 2.4 ns after ``ckb`` rises and raises STB

CLK is ``ckb`` and ``ddn`` and ``enr``, made by a NAND3 and a driver of three inverters that grow to 7 µm by 3.6 µm in four fingers. The driver was widened from 6 µm by 3 µm, with its middle stage from 2 µm to 2.4 µm of PMOS, when the latch of commit 2c26f08 loaded CLK with a larger foot and the rise at ss_hot_low_rc_wcs read 100.02 ps. The figures of the sign-off section were measured with the wider driver, and the schematic tables were not rerun with it. STB is the driver's first stage output ``p`` and ``ds``, made by a NAND2 and one inverter, so a strobe can only rise inside a pulse. ``enr`` is EN retimed by a clocked-inverter latch that is transparent while CK is low and holds while CK is high.

Why an RC delay
~~~~~~~~~~~~~~~

The delay has to hold 2.5 to 6 ns over process and temperature. A delay made of gate delays alone moves with the transistors, as the CLK edges in the bench's table below do by a factor of 1.6 between ff at -40 °C and ss at 125 °C. An RC delay moves with the passives instead. The rppd sheet resistance spans 234 to 286 Ω/sq over the kit's res corners and its TC1 is 170 ppm/K, the cmim capacitance is 1.5 fF/µm² and flat in temperature (3.6 ppm/K), and the inverter that senses the branch moves its threshold by little. A current-starved chain biased from a mirror array was the other option, and needs a reference current that the cell does not have.

The width was worked out first from the sizes. For the pulse branch, 52 µm by 0.5 µm is 104 squares, so Rd is 27.0 kΩ at 260 Ω/sq, and 100 µm² gives Cd = 150 fF, a time constant of 4.06 ns. The node rises towards VDD and the inverter switches at its threshold VM, after RC ln(VDD / (VDD - VM)). The sense inverter (0.6 µm over 0.3 µm, both 0.13 µm long) switches at 0.614 to 0.627 V over the five corners (``benches/inverter_threshold.sp`` with ``p_width=0.6u``), so the factor is about 0.72 and the RC delay 2.94 ns at tt. Two gate delays add to it. The sense inverter's output crosses half the supply once its slow input has passed VM by about VDD / (2 × 10) for a gain of 10, which takes 0.42 ns at the node's slope there. The falling path through the NAND3 and driver is about one stage slower than the rising one, taken as 0.15 ns. ``maglatchlib/pulse_delay.py`` holds this calculation and ``tests/test_pulse_delay.py`` tests it.

.. list-table:: Pulse width from the calculation and from the pulse bench on the schematic
   :header-rows: 1
   :widths: 26 12 12 12 12 13 13

   * - Corner
     - VM (V)
     - Rd (kΩ)
     - Cd (fF)
     - RC part (ns)
     - Calculated (ns)
     - Bench (ns)
   * - tt, 27 °C
     - 0.619
     - 27.04
     - 150
     - 2.94
     - 3.51
     - 4.02
   * - ss, -40 °C
     - 0.614
     - 26.73
     - 150
     - 2.87
     - 3.43
     - 4.28
   * - ss, 125 °C
     - 0.621
     - 27.49
     - 150
     - 3.00
     - 3.58
     - 4.33
   * - ff, -40 °C
     - 0.620
     - 26.73
     - 150
     - 2.91
     - 3.48
     - 3.76
   * - ff, 125 °C
     - 0.627
     - 27.49
     - 150
     - 3.05
     - 3.63
     - 3.94
   * - ss, 125 °C, res and cap wcs
     - 0.621
     - 30.24
     - 165
     - 3.64
     - 4.30
     - 5.06
   * - ff, -40 °C, res and cap bcs
     - 0.620
     - 24.06
     - 135
     - 2.36
     - 2.85
     - 3.14

The calculation spans 2.85 to 4.30 ns and the bench 3.14 to 5.06 ns, so both stay inside 2.5 to 6 ns. The bench is 8 to 25 % longer. The calculation leaves out the clock buffer's on-resistance in series with Rd, the resistor's own capacitance and its contact resistance, and gate delays that grow at ss. The test ``test_bench_width_at_tt_agrees_with_the_estimate`` runs the bench at tt and fails when the width lies more than a factor of 1.4 from the calculation either way, so a factor of 2 in R, C or the threshold is caught.

Normal operation
----------------

Hold EN high and drive CK with the 16 MHz clock. Every rising CK edge then gives one CLK pulse and one strobe inside it.

The pulse bench, ``benches/pulse.sp`` with the circuit in ``benches/pulse_circuit.inc``, drives CK at 16 MHz with 0.5 ns edges and loads CLK with four ``latch`` cells and 10 fF of wiring, and STB with 5 fF for the counter's clock input. The latches have a supply of their own, so ``energy_fj`` is the energy that the cell draws from its VDD in one cycle, the charge of the CLK load included. The bench runs four whole cycles and writes the waveforms, and ``python -m maglatchlib.pulse`` measures them. It leaves out the first cycle and prints the figures of each of the other three under the same names, so that every cycle is judged. A figure that cannot be measured is not printed, and the script then exits 1. CLK edges are timed 10 to 90 %, the pulse and the strobe at half the supply.

These figures come from ``signoff sim signoff/pulse_gen.toml pulse --schematic``, the largest of the three cycles at each corner, at commit f1a4fb0. The last two corners are the configuration's own, with the passives at their limits.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - Pulse (ns)
     - Lead (ns)
     - Margin (ns)
     - Rise (ps)
     - Fall (ps)
     - Energy (fJ)
   * - tt, 27 °C
     - 4.016
     - 2.348
     - 1.668
     - 45.1
     - 42.9
     - 618.6
   * - ss, -40 °C
     - 4.277
     - 2.547
     - 1.729
     - 48.8
     - 48.2
     - 584.0
   * - ss, 125 °C
     - 4.334
     - 2.548
     - 1.787
     - 57.0
     - 55.5
     - 614.0
   * - ff, -40 °C
     - 3.764
     - 2.182
     - 1.582
     - 36.0
     - 36.3
     - 640.9
   * - ff, 125 °C
     - 3.944
     - 2.268
     - 1.676
     - 42.6
     - 43.7
     - 763.2
   * - ss, 125 °C, res and cap wcs
     - 5.062
     - 2.983
     - 2.078
     - 56.7
     - 56.2
     - 661.5
   * - ff, -40 °C, res and cap bcs
     - 3.143
     - 1.819
     - 1.324
     - 36.6
     - 36.1
     - 588.6

At these corners every row of ``signoff/pulse_gen.limits.toml`` is met on the schematic. The pulse lies within 2.5 to 6 ns, the lead is at least 1.5 ns, the margin at least 0.3 ns and both edges are within 100 ps. The schematic was not run at 1.14 V or 1.26 V. Most of the energy charges the two capacitors, 2 × 150 fF × (1.2 V)² = 432 fJ in each cycle, since the supply gives C VDD² to charge a capacitor through a resistor.

The bench limits the step to 47 ps with ``trtol=1``. At tt that gives edges about 2 ps slower than a run limited to 2 ps. A 20 ps limit and a 100 ps one stopped with "Timestep too small" where the clock's corners fell on the step grid, so the limit does not divide 0.5 ns or 30.75 ns.

EN windows
----------

Change EN while CK is low, as the phase generator does on the falling CK edge. A window of N cycles with EN high then gives exactly N full pulses and N strobes, and none outside it. The latch in the EN path passes EN only while CK is low, so a change of EN reaches the NAND3 before the next rising edge and never during a pulse.

``tests/test_pulse_windows.py`` runs the schematic with the pulse bench's circuit at the five 1.2 V corners of the limits file, one ngspice run and one thread per corner. EN rises and falls 46.875 ns after a rising CK edge, in the middle of the low phase, for windows of 1, 2 and 50 cycles in one run of 61 clock edges. ``check_windows`` in ``maglatchlib/pulse.py`` counts the pulses with the bench's measurement code and checks that each enabled cycle has one pulse of 2.5 to 6 ns with one strobe inside it, and that neither CLK nor STB rises past 10 % of the supply in any other cycle.

At commit f1a4fb0 all 20 tests passed in 142 s on three cores (``python -m pytest tests/test_pulse_windows.py``). Every window gave exactly its pulses and strobes at every corner, with no pulse, strobe or runt outside it.

Layout
------

``maglatchlib/cells/pulse_gen.py`` draws the cell from the kit's PCells, and ``make`` writes it to ``build/gds/pulse_gen.gds``. The NMOS devices stand in one row along the bottom, inside a closed p-tap ring on VSS, and the PMOS devices in one row along the top, inside a closed n-tap ring on VDD, in eight stages from left to right. Series stacks share one PCell. Each device reaches a horizontal Metal3 track of its net between the rows, the NMOS side through Metal2 and the PMOS side through Metal4. The two rppd resistors stand folded on the right, Rd in five bends of 7.25 µm and Rs in three of 6.225 µm, and the two MIM capacitors lie along the bottom edge over the right end of the logic. Their Metal5 plates are 11.2 µm square and stand 0.6 µm apart, the space that the kit's rule Mn.f asks beside a Metal5 line wider than 10 µm over a run of more than 10 µm. Matched-looking rows carry a dummy gate at each end, so that the project's layout check passes. The VDD and VSS rails run on Metal1 along the top and bottom edges, 480 nm wide, and the cell is as tall as the latch, so that it can end a latch row.

.. list-table:: The cell
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 37.90 µm by 14.02 µm, 531.4 µm²
   * - wiring capacitance of CLK, rd and rs
     - 3.55, 11.48 and 11.71 fF
   * - ports
     - labelled on metal in the top cell

The capacitances come from ``signoff extract`` of the cell at commit 39da9be. ``tests/test_pulse_gen_layout.py`` holds the height against the latch's, the rails, the labels, the rings, the device count and the plates' Mn.f space. The test measures that space itself, since the kit's KLayout deck, which signoff runs, reports no error for two such plates 0.52 µm apart.

Sign-off
--------

``signoff run signoff/pulse_gen.toml`` at commit 2f7098f ends in SIGNOFF OPEN. DRC, LVS and extraction pass. On the extracted cell the lead, margin, rise and fall rows are met at all nine corners of the limits file and at the configuration's two passive corners at 1.2 V. The pulse row fails at ss with 1.14 V and both passives at wcs, over its 6 ns limit at -40 °C and at the limit at 125 °C, and it stands on the pending list. CLK drives four extracted latches and 10 fF, and STB drives 5 fF.

.. list-table:: The pulse bench on the extracted cell, the worst of three cycles
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - Pulse (ns)
     - Lead (ns)
     - Margin (ns)
     - Rise (ps)
     - Fall (ps)
     - Energy (fJ)
   * - tt, 27 °C, 1.2 V
     - 4.594
     - 2.735
     - 1.859
     - 68.0
     - 61.4
     - 790.6
   * - ss, -40 °C, 1.2 V
     - 5.157
     - 3.090
     - 2.067
     - 75.9
     - 67.0
     - 760.9
   * - ss, 125 °C, 1.2 V
     - 4.998
     - 2.975
     - 2.023
     - 90.2
     - 83.7
     - 788.1
   * - ff, -40 °C, 1.2 V
     - 4.227
     - 2.506
     - 1.720
     - 55.2
     - 49.1
     - 812.4
   * - ff, 125 °C, 1.2 V
     - 4.345
     - 2.556
     - 1.789
     - 64.4
     - 64.0
     - 944.6
   * - ss, -40 °C, 1.14 V, res and cap wcs
     - 6.355
     - 3.826
     - 2.529
     - 81.1
     - 75.7
     - 723.3
   * - ss, 125 °C, 1.14 V, res and cap wcs
     - 6.001
     - 3.591
     - 2.410
     - 98.9
     - 89.8
     - 743.9
   * - ff, -40 °C, 1.26 V, res and cap bcs
     - 3.475
     - 2.053
     - 1.422
     - 54.9
     - 45.6
     - 856.7
   * - ff, 125 °C, 1.14 V, res and cap bcs
     - 3.767
     - 2.214
     - 1.553
     - 68.8
     - 67.9
     - 767.3
   * - ss, 125 °C, 1.2 V, res and cap wcs
     - 5.767
     - 3.448
     - 2.320
     - 91.0
     - 79.8
     - 835.2
   * - ff, -40 °C, 1.2 V, res and cap bcs
     - 3.581
     - 2.118
     - 1.463
     - 54.7
     - 49.3
     - 760.0

The pulse column gives the longest of the three cycles, the lead and margin columns the shortest, and the other columns the largest. The extracted pulse is 10 to 21 % longer than in the schematic table, which was run with the narrower driver and the latch of commit f1a4fb0. The folded resistors' bends and heads and about 11 fF of wiring on each RC node add to the RC delay. At ss, 125 °C with both passives at wcs, the pulse is 0.23 ns longer at 1.14 V than at 1.2 V, since the gates are slower at the lower supply. At the failing corners the strobe still rises inside the pulse. The slowest rise lies 1.08 ps inside its limit.

What was not run
----------------

The sf and fs corners and mismatch were not run. The EN window test ran on the schematic at the five 1.2 V corners of the limits file with typical passives only, not on the extracted cell.
