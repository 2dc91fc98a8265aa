Latch cell
==========

The ``latch`` cell is the library's precharged cross-coupled sensor latch. While CLK is low, the precharge switches hold A at PREA and B at PREB and the foot switch is off. When CLK rises, the switches open, the foot turns on, both nodes fall through the NMOS pair and the pair regenerates their difference into a decision. Two identical inverters per node buffer the decision onto QA and QB, so that a load on one output does not reach the latch nodes unequally.

You build it with ``build_latch`` from ``maglatchlib.cells``. The schematic is ``xschem/latch.sch``, and ``signoff/latch.toml`` signs off the layout against it.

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
     - 1.2 V core supply and ground, on the Metal1 rails at the top and bottom edges
   * - CLK
     - input
     - high to evaluate, low to precharge
   * - PREA, PREB
     - supply
     - precharge rails of A and B, tied to VDD in normal use
   * - A, B
     - inout
     - latch nodes, where the sensor connects
   * - QA, QB
     - output
     - buffered decision, QA high when A won

Devices
-------

``LatchSizes`` holds every size, so that you can resize the cell without touching the generator. The sizes below are attempt 12 of the latch study, ``doc/latch_study.rst``, at commit 2c26f08. The study also records the sizes it tried.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 32

   * - Devices
     - W / L (µm)
     - Fingers
     - Connection
   * - MN1, MN2
     - 9.2 / 0.18
     - 4 each
     - cross-coupled NMOS, sources on F
   * - MP1, MP2
     - 5.2 / 0.13
     - 4 each
     - cross-coupled PMOS, sources on VDD
   * - MF
     - 1.4 / 0.13
     - 2
     - foot switch, F to VSS
   * - MPA, MPB
     - 0.5 / 0.13
     - 1
     - precharge switches, A to PREA and B to PREB
   * - buffer inverters
     - 0.3 / 0.13 p, 0.3 / 0.13 n
     - 1
     - A to NA to QA and B to NB to QB

Layout
------

The cell is 8.32 µm wide and 14.02 µm tall. From the bottom edge up it holds these bands.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Band
     - Contents
   * - VSS rail
     - Metal1 across the full width, over the bottom side of the p-tap ring
   * - NMOS band
     - the foot switch on the centre line, with its gate contacted below it, and the NMOS buffer devices at both sides
   * - NMOS pair
     - one row of MN1 and MN2 in the pattern AABBAABB between two dummy gates, with the gate pads above it and the node tracks and the F bar below it
   * - ring gap
     - the top side of the p-tap ring, then the n-well with the bottom side of the n-tap ring
   * - PMOS band
     - the precharge switches either side of the centre line, their gates joined on Metal1, and the PMOS buffer devices at both sides
   * - PMOS pair
     - one row of MP1 and MP2 in the same pattern, turned so that its pads face down and its VDD bar joins the top side of the n-tap ring
   * - VDD rail
     - Metal1 across the full width

The generator builds the left half of the cell once and places it a second time mirrored about the vertical centre line. That half holds the buffer devices and precharge switch of node B, and the Metal3 risers of A, B, NB and QB. The two pair rows, the foot switch and the rings are single pieces drawn symmetric about the centre line. Every dummy gate has all its terminals on the row's source net.

Each pair row carries two Metal2 node tracks under its active area. The tracks are cut at the centre line, and the right half swaps the two nodes, so that each row is its own mirror image with A and B exchanged. Each track runs only between its own taps, and each drain strip stops at its own track, so that no wire of one node crosses or runs beside the other's there. A gate pad and its Metal3 drop sit over the outer gate of each finger pair, so that a whole finger pair lies between the drops of A and of B in each half. In each half the drops of one node stand in one column in both rows, and that node's riser runs along the column from row to row, so that the generator places the risers from the pads it finds. This needs four fingers per device in each pair, and pads of the two rows within 200 nm of each other. The buffers and the precharge switch of each half tie to the outer riser, so that their stubs do not cross the inner one. Two Metal2 links over the NMOS pair's active area, 400 nm and 1000 nm above its bottom edge, join each node's left and right halves and cross the centre line. They are the only part of the cell that is not mirrored. Each node has the same wiring area on each layer, which ``tests/test_latch_layout.py`` checks together with the mirror image of every layer. The clock runs on Metal4 along the centre line.

The NMOS region lies inside a closed p-tap ring on VSS, and the PMOS region inside a closed n-tap ring on VDD in the n-well. Every port is labelled in the top cell on the metal that carries it.

Results
-------

The extracted figures come from ``signoff run signoff/latch.toml`` on the extracted cell at the sizes above, at commit 2c26f08. The schematic columns come from ``signoff sim signoff/latch.toml energy regen --schematic -j 2`` at each corner, on the schematic netlist of commit 2c26f08.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - tau, extracted
     - tau, schematic
     - Energy, extracted
     - Energy, schematic
   * - tt, 27 °C
     - 33.9 ps
     - 28.7 ps
     - 136.5 fJ
     - 99.0 fJ
   * - ss, -40 °C
     - 49.2 ps
     - 40.9 ps
     - 121.7 fJ
     - 85.2 fJ
   * - ss, 125 °C
     - 43.4 ps
     - 35.8 ps
     - 141.7 fJ
     - 100.7 fJ
   * - ff, -40 °C
     - 26.7 ps
     - 23.2 ps
     - 136.2 fJ
     - 101.6 fJ
   * - ff, 125 °C
     - 29.1 ps
     - 24.8 ps
     - 160.5 fJ
     - 121.2 fJ

The limits are 60 ps for tau and 100 fJ for the energy at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at tt, 27 °C
     - Value
     - Limit
   * - offset sigma, seeds 1 to 200
     - 3.94 mV
     - 5 mV
   * - offset mean ± 3 sigma, seeds 1 to 200
     - -11.55 to 12.09 mV
     - ±15 mV
   * - ``load_shift_mv``
     - +0.027 mV
     - ±0.1 mV
   * - ``offset_unloaded_mv``
     - -0.051 mV
     - none yet
   * - ``noise_mv``, an upper bound on the flip curve's width
     - 1.031 ± 0.055 mV
     - 1.5 mV
   * - ``p_zero_pct``
     - 49.1 ± 1.6 %
     - 40 to 60 %
   * - area
     - 116.65 µm²
     - 120 µm²

DRC, LVS and extraction pass. tau, both offset rows, the noise row, the p_zero row, the area and the project's rows ``load_shift`` and ``noise_se`` are met. The offset rows hold over their 200 samples, and the 300 samples of the study's long form (``make offset-long`` at commit 2c26f08) read a sigma of 4.03 mV. The noise row holds at every corner, with its worst figure at ff_hot, as ``doc/flip.rst`` gives. ``noise_mv`` bounds the flip curve's width from above, since the flip bench gives the pair its noise density at the metastable point through the first fall, where the pair is off or weak. The energy row is missed at every corner and stays on the pending list. Without wiring the same sizes meet it at tt and ss_cold only, so at this size the row no longer turns on the wiring of A and B alone. The latch study gives the attempts and the analysis.

The project's own row ``load_shift`` holds the offset shift that 10 fF on QA alone causes. Its bench, ``benches/load_shift.sp``, finds the input-referred offset by the offset bench's bisection with QA loaded and with both outputs unloaded. The unloaded offset is the layout's own systematic offset, with A favoured. The schematic's offset lies within one search step of zero (``tests/test_offset.py``), so this one comes from the two node links, the only part of the cell that is not mirrored. It lies inside the design target of 0.1 mV that keeps p_zero within 50 ± 4 %.
