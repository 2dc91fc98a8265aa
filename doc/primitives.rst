Primitives
==========

The library's primitives are Python generators in ``maglatchlib/primitives/``. Each takes sizes and options, draws the kit's ``SG13_dev`` PCells and its own wiring through ``klayout.db``, and returns a cell with named pins and the places that a cell above it connects to. Sizes are the kit's strings, such as ``"2u"`` or ``"180n"``, and every finger must lie on the 5 nm grid. Each primitive also has an xschem symbol whose schematic gives its SPICE subcircuit.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Primitive
     - Ports
     - Connection
   * - ``cross_pair``
     - D1, D2, S, B
     - device A from D1 to S with its gate on D2, device B from D2 to S with its gate on D1
   * - ``centroid_pair``
     - GA, DA, SA, GB, DB, SB, B
     - devices A and B with separate gates, drains and sources
   * - ``mirror_array``
     - D0, D1 to DN, S, B
     - the reference from D0 to S with its gate on D0, and output k from Dk to S on the same gate
   * - ``precharge_switch``
     - D, G, S, B
     - one device from D to S with its gate on G
   * - ``guard_ring``
     - TAP
     - the ring's own net, which biases the substrate or the n-well inside it

B is the bulk, which the guard ring around the primitive taps. ``mirror_array`` labels its gate bus G as well, but that bus is D0, so its subcircuit has the one port D0.

Patterns
--------

``cross_pair`` interdigitates the two devices in one row in the pattern AABBAABB, with a dummy gate at each end tied to the source bar. With ``split=True`` the row is its own mirror image with A and B exchanged, for a cell that places its halves about a centre line. ``outer_pads`` and ``short_tracks`` cut the coupling between the two nodes, as the latch uses them.

``centroid_pair`` places the devices' fingers in slots ABBA, or ABBA over BAAB with ``rows=2``. Each slot is an active area of its own, framed by two dummy gates on that slot's source, since A and B have separate sources. Every slot starts and ends on a source strip, so ng must be a multiple of 4 for one row and of 8 for two. Every strip crosses every strip track, so A and B have the same wiring on each layer. The section on the rows below says how the pins feed the slots.

``mirror_array`` draws a row of two-gate pieces, each with its source strip in the middle and a drain strip at each end, so that every unit sees the same surroundings and no two devices share a drain. Each device puts half its units in each half of the row, spread evenly, and the right half mirrors the left. ``[1, 1, 2, 4]`` reads 3 2 3 0 | 1 3 2 3. With ``rows=2`` the upper row is the lower one's image through the centre, and the total unit count must be even.

Refusals
--------

Each generator refuses what it cannot draw with a ``KitError`` whose message begins with the parameter's name. The common refusals are a finger under the PCell's minimum, a size off the 5 nm grid, a length that puts the gate centres off the grid, no fingers, an unknown device kind and a kit other than ``ihp-sg13g2``. Each primitive adds its own: ``cross_pair`` needs an even ng and fingers of at least 300 nm, ``centroid_pair`` the multiples of 4 and 8 above and one or two rows, ``mirror_array`` at least two whole ratios and an even total for two rows, ``precharge_switch`` one finger of at least 300 nm, and ``guard_ring`` a box on the grid that can hold something. ``tests/test_primitives.py`` and ``tests/test_mirror_array.py`` take each limit and the case just past it.

Test cells
----------

``signoff/primitives.toml`` signs off every primitive at three sizes: the smallest that the generator draws, a middle size, and the largest that a chip would use. ``maglatchlib/testcells.py`` draws each test cell, with a closed p-tap ring round NMOS devices and an n-tap ring round PMOS devices, and labels every port on metal in its top cell. A guard ring's test cell holds the smallest switch of its well's type, which gives the ring's net a device to bias. Each test cell's schematic is a SPICE file in ``testcells/``, written apart from the generator. The pair and mirror cells are extracted with wiring resistance.

.. list-table:: Test cells, W / L in µm of one device or one unit
   :header-rows: 1
   :widths: 30 26 22 22

   * - Primitive
     - Small
     - Middle
     - Large
   * - ``cross_pair``
     - NMOS 0.6 / 0.13, ng 2
     - PMOS 2 / 0.13, ng 2
     - NMOS 6.4 / 0.18, ng 4
   * - ``centroid_pair``
     - NMOS 1.2 / 0.13, ng 4
     - NMOS 4 / 0.3, ng 8
     - PMOS 16 / 0.3, ng 16, two rows
   * - ``mirror_array``
     - NMOS 0.3 / 0.13, 1:1
     - NMOS 1 / 0.5, 1:1:2:4
     - NMOS 4 / 1, 1:1:2:4:8, two rows
   * - ``precharge_switch``
     - PMOS 0.3 / 0.13
     - PMOS 0.5 / 0.13
     - NMOS 2 / 0.13
   * - ``guard_ring``
     - p-tap round the smallest switch
     - n-tap, 5 by 4 µm inside
     - p-tap, 10 by 8 µm inside

DRC, LVS and extraction pass on all fifteen cells in the same run as the table below. Two rows of the specification measure the middle sizes at tt, ss_cold and ff_hot.

.. list-table:: Rows of the primitives, from ``signoff run signoff/primitives.toml`` at commit 38e0b37
   :header-rows: 1
   :widths: 22 26 18 34

   * - Row
     - Bench
     - Limit
     - Result
   * - ``pair_systematic``
     - ``benches/pair_systematic.sp``: a differential pair with an ideal 100 µA tail and equal 4 kΩ loads, gates at 0.7 V common mode, the input that balances the drains found by 24 halvings of ±5 mV
     - ±0.05 mV
     - within the search's resolution of 0.6 µV at every corner, met
   * - ``mirror_ratio``
     - ``benches/mirror_ratio.sp``: 20 µA into D0, every output held at D0's voltage, the largest error of an output against its ratio
     - ±1 %
     - -0.026 to -0.036 %, met

Before its wiring was balanced, the pair read -0.064 to -0.066 mV on this bench (``signoff sim signoff/primitives.toml pair`` at commit 73a31e7), from its wiring resistance. Each track had one pin, so A's slots at the row's ends and B's in the middle saw different resistance from it, and A's strips reached tracks 410 nm nearer than B's. In one row each pin now sits at the row's centre on a Metal3 trunk that feeds its net at every boundary between A's slots and B's. A's source vias and B's share one Metal2 line, as do their drain vias, and each slot of A and the slot of B beside it meet mirror images of the same wiring about their boundary. In two rows the drain and source pins sit where the half turn of the cell maps each pin of A onto its pin of B. ``tests/test_pair_bench.py`` plants a resistor in one source of a copy of the middle cell's schematic, with each bulk on its own source, and reads back 50 µA times the resistor times 1 + gds/gm within the search's resolution, in both signs. ``tests/test_mirror_bench.py`` holds the mirror bench against a linear stand-in with known ratio errors, given in both orders.

``python -m maglatchlib.mirror_check`` works the mirror's errors out from the extracted source wiring, as a hand calculation would. It solves the source resistors of the extracted netlist with every unit's current flowing to the S pin, and takes each output's mean source rise against the reference's times gm + gmb of one unit over the unit current. The unit's gm + gmb comes from ``benches/mirror_unit_op.sp``, one diode-connected unit at 20 µA at tt.

.. list-table:: Ratio error of the middle mirror at tt, hand calculation against the bench
   :header-rows: 1
   :widths: 25 25 25 25

   * - Output
     - Ratio
     - Hand calculation
     - Bench
   * - D1
     - 1
     - 0.000 %
     - -0.000 %
   * - D2
     - 2
     - -0.030 %
     - -0.032 %
   * - D3
     - 4
     - -0.015 %
     - -0.017 %

The hand figures come from ``python -m maglatchlib.mirror_check build/extracted/tc_mirror_array_middle.spice --width 1u --length 0.5u --current 20e-6`` with gm + gmb of 166.7 µS, and the bench's from ``signoff run signoff/primitives.toml``, both on the mirror's layout as built at commit 4c58007. The hand calculation leaves out the drain wiring, which is why it lies a little under the bench.
