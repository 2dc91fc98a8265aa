Layout check
============

The latch's matching rests on the dummy gates at the ends of its pair rows, and its isolation on the closed tap rings round its NMOS and PMOS regions. DRC and LVS judge neither. LVS drops a dummy whose terminals are shorted, and a layout without a ring is legal. The layout check finds both from the GDS alone, so a fault in a generator is caught as well as a fault in a drawn cell.

Running the check
-----------------

``make`` runs the check on every cell it built, after the layouts and before sign-off. To run it alone, type

::

    make check-layout

which rebuilds the layouts and checks every GDS in ``build/gds``. You can also check files of your own::

    python -m maglatchlib.layoutcheck FILE.gds [FILE.gds ...] [--cell NAME]

Each file is checked at its one top cell, or at the cell that ``--cell`` names. The check prints each matched row and each region it judged, then every finding with the cell, the place in µm and what is missing.

.. list-table:: Exit status
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - every file was read and nothing is missing
   * - 1
     - at least one finding
   * - 2
     - the check could not run: a missing file, a file that is not GDS, a GDS without cells, a cell name that the file lacks, or a cell without shapes

How it reads a layout
---------------------

The check flattens the cell and takes the kit's layer numbers from its layer properties. A gate is active area under poly. The diffusion beside a gate is the active area left when the poly is taken away, and a net joins diffusion and poly through contacts, Metal1 to Metal4 and their vias. A gate inside the n-well is PMOS, any other gate NMOS.

A gate is a dummy when its poly and the diffusion on both its sides lie on one net. A device is the set of gates that share the poly net and the two diffusion nets.

Gates of one kind, one length and the same vertical span form a row, taken from left to right across the cell, whether or not they share one active area. A row is matched when its device gates number four or more and one device has at least two of them, or when two of its devices share both the gate net and a diffusion net, as the units of a mirror do. The latch's buffers and precharge switches therefore form no matched row, while its two pair rows and the rows of the primitives' test cells do.

Active areas that carry a gate are NMOS or PMOS areas. One without a gate is a p-tap outside the n-well when it lies under p+ implant, and an n-tap inside the n-well when it does not. A closed ring is a tap area with a hole in it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Finding
     - When it is reported
   * - no dummy gate at the left (or right) end of the NMOS (or PMOS) row
     - the end gate of a matched row belongs to a device, at the place of that gate
   * - no p-tap (or n-tap) ring round the NMOS (or PMOS) active areas
     - the cell has areas of that kind and no tap area of the kind that surrounds them, at the middle of those areas
   * - the p-tap (or n-tap) ring round the NMOS (or PMOS) active areas is open
     - a tap area without a hole reaches round some of the areas, at each place where its frame lacks diffusion
   * - the NMOS (or PMOS) active area lies outside every closed p-tap (or n-tap) ring
     - an area of that kind lies in no hole of a closed ring and in no open ring, at the middle of the area

Results
-------

``make check-layout`` on the cells of commit c07bcec (the latch and the fifteen test cells of the primitives) found no finding. At commit 940af9c, with the pulse generator added, it judged 17 files and found none. It judged the two pair rows of the latch at ten gates each, four NMOS areas inside the p-tap ring and five PMOS areas inside the n-tap ring, and the matched rows and rings of every test cell. With the check of commit 7e5538a, the latch alone took 0.05 s, and the whole command about 0.5 s with the start of Python and the kit's layer file.

``tests/test_layoutcheck.py`` edits a flat copy of the built latch in each case. Each of the four ends of the two pair rows without its dummy's gate, a gap of one contact pitch (340 nm) in the left side of each ring, an area of each kind moved out past its ring and each ring taken away gives exactly the expected finding at the expected place. A missing file, a file that is not GDS, an empty GDS, a missing cell and a cell without shapes each stop the check with a message that names the problem.

Planted faults
--------------

Two faults in ``signoff/latch.toml`` show that the check catches what it guards. ``signoff run`` applies each patch under ``tests/faults/`` to a copy of the project, rebuilds it with ``make build`` and runs ``make check-layout``, which must fail with the message given.

.. list-table:: Layout faults
   :header-rows: 1
   :widths: 24 40 36

   * - Fault
     - Planted as
     - Message
   * - ``dummies_removed``
     - every cross-coupled pair row drawn without its end dummies, the latch's two rows among them
     - no dummy gate at the left end of the NMOS row
   * - ``guard_ring_removed``
     - the latch's p-tap ring drawn but not placed
     - no p-tap ring round the NMOS active areas

What the check leaves out
-------------------------

The check judges a ring by its diffusion only. A ring whose contacts or Metal1 are missing passes, and so does a ring whose tie to its rail is open. Two matched structures of the same size side by side at the same height in one cell are judged as one row, so their inner ends are not checked. The check takes every gate as vertical, as the library draws them. A logic row that holds a driver of several fingers also counts as matched, so the pulse generator draws end dummies on four of its rows, which LVS leaves out.
