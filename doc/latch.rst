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

``LatchSizes`` holds every size, so that the latch study can resize the cell without touching the generator.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 32

   * - Devices
     - W / L (µm)
     - Fingers
     - Connection
   * - MN1, MN2
     - 8.32 / 0.18
     - 4 each
     - cross-coupled NMOS, sources on F
   * - MP1, MP2
     - 2 / 0.2
     - 4 each
     - cross-coupled PMOS, sources on VDD
   * - MF
     - 3 / 0.13
     - 2
     - foot switch, F to VSS
   * - MPA, MPB
     - 0.5 / 0.13
     - 1
     - precharge switches, A to PREA and B to PREB
   * - buffer inverters
     - 0.6 / 0.13 p, 0.3 / 0.13 n
     - 1
     - A to NA to QA and B to NB to QB

Layout
------

The cell is 8.32 µm wide and 13.19 µm tall. From the bottom edge up it holds these bands.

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

The generator builds the left half of the cell once and places it a second time mirrored about the vertical centre line. That half holds the buffer devices, the precharge switch, and the Metal3 risers of A, B, NA and QA. The two pair rows, the foot switch and the rings are single pieces drawn symmetric about the centre line. Every dummy gate has all its terminals on the row's source net.

Each pair row carries two Metal2 node tracks under its active area. The tracks are cut at the centre line, and the right half swaps the two nodes, so that each row is its own mirror image with A and B exchanged. A gate pad and its Metal3 drop sit over a gate of the pad's own node, never over the other node's drain strip. In each half the drops of one node stand in one column in both rows, and that node's riser runs along the column from row to row, so that the generator places the risers from the pads it finds. This needs four fingers per device in each pair, and pads of the two rows within 200 nm of each other. Two Metal2 links low over the NMOS pair's active area join each node's left and right halves and cross the centre line. They are the only part of the cell that is not mirrored. Each node has the same wiring area on each layer, which ``tests/test_latch_layout.py`` checks together with the mirror image of every layer. The clock runs on Metal4 along the centre line.

The NMOS region lies inside a closed p-tap ring on VSS, and the PMOS region inside a closed n-tap ring on VDD in the n-well. Every port is labelled in the top cell on the metal that carries it.

Results
-------

These figures come from ``signoff run signoff/latch.toml`` on the extracted cell, and the schematic column from ``signoff sim signoff/latch.toml regen --schematic`` at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner
     - tau, extracted
     - tau, schematic
     - Limit
   * - tt, 27 °C
     - 56.2 ps
     - 39.5 ps
     - 60 ps
   * - ss, -40 °C
     - 79.8 ps
     - 55.0 ps
     - 60 ps
   * - ss, 125 °C
     - 70.8 ps
     - 48.3 ps
     - 60 ps
   * - ff, -40 °C
     - 43.0 ps
     - 31.2 ps
     - 60 ps
   * - ff, 125 °C
     - 46.0 ps
     - 33.0 ps
     - 60 ps

The area is 109.74 µm² against a limit of 120 µm². DRC, LVS and extraction pass. The tau row misses at both slow corners, because the extracted wiring adds 38 to 47 % to tau where the plan expected 10 to 25 %. About half of each node's wiring capacitance is coupling between A and B, which counts twice in the differential mode. The row stays on the pending list until the latch study sizes the cell.

The project's own row ``load_shift`` holds the offset shift that 10 fF on QA alone causes. Its bench, ``benches/load_shift.sp``, finds the input-referred offset by a noise-free bisection with QA loaded and with both outputs unloaded.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure at tt, 27 °C
     - Value
     - Limit
   * - ``load_shift_mv``
     - +0.018 mV
     - ±0.1 mV
   * - ``offset_unloaded_mv``
     - -0.194 mV
     - none yet

The unloaded offset is the layout's own systematic offset, with A favoured. It comes from the two links, the only part that is not mirrored, and lies above the design target of 0.1 mV that keeps p_zero within 50 ± 4 %. The extracted netlist gives A 0.0030 fF more capacitance to CLK, 0.0049 fF more to VDD, 0.0021 fF more to VSS and 0.0022 fF more to F than B. Of the link heights tried, the lowest in the active area gave the smallest offset. Removing the rest is work for the latch study, together with the p_zero row.
