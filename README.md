# maglatchlib

maglatchlib is a library of layout primitives for the IHP SG13G2 process and the cells built from them. Each primitive is a Python generator that draws the kit's `SG13_dev` PCells and its own wiring through `klayout.db`, so you get a layout cell with named pins from a few sizes and options. The first cell built from them is `latch`, a precharged cross-coupled sensor latch whose flip probability over many clock cycles measures a small imbalance between its two nodes.

## Primitives

| Primitive | What it draws |
|---|---|
| `cross_pair` | two NMOS or two PMOS devices, cross-coupled and interdigitated, with a dummy gate at each end and symmetric wiring |
| `centroid_pair` | two matched NMOS or PMOS devices in a common-centroid pattern, ABBA in one row or ABBA over BAAB in two, each slot framed by dummy gates, with equal wiring for both devices on every layer |
| `mirror_array` | a current mirror of one device type, a diode-connected reference and outputs of whole-number ratios drawn from one unit and interleaved about the row's centre, with a dummy gate at each end of every row |
| `precharge_switch` | a PMOS (or NMOS) switch with its gate on a clock line |
| `guard_ring` | a closed p-tap or n-tap ring around a given box, with contacts and Metal1 |

`signoff/primitives.toml` signs off each primitive at three sizes, in the test cells that `maglatchlib/testcells.py` draws inside their guard rings. `doc/primitives.rst` gives the ports, the sizes and the results.

## The latch cell

The latch is a StrongARM-style regenerative core without an input pair. While CLK is low, A and B are precharged to PREA and PREB and the foot switch is off. When CLK rises, the precharge switches open, the foot switch turns on and the cross-coupled pairs regenerate the difference between A and B into a full decision, which two identical inverters per node buffer onto QA and QB.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply and ground |
| CLK | input | high to evaluate, low to precharge |
| PREA, PREB | supply | precharge rails for A and B, tied to VDD in normal use |
| A, B | inout | latch nodes, where the sensor connects |
| QA, QB | output | buffered decision, QA high when A won |

## The pulse generator

`pulse_gen` makes the latches' evaluation pulse, about 4 ns long, and the counter's strobe inside it from each rising edge of the 16 MHz clock. Two rppd and cap_cmim delays set the pulse's end and the strobe, and EN, retimed while CK is low, passes whole pulses only. `doc/pulse_gen.rst` gives the ports, the delay calculation, the bench's figures at each corner, the layout and the EN window tests. `signoff/pulse_gen.toml` signs off its layout from `maglatchlib/cells/pulse_gen.py`.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply and ground |
| CK | input | 16 MHz clock |
| EN | input | high to pass pulses, changed while CK is low |
| CLK | output | evaluation pulse for the latches |
| STB | output | strobe, rising inside the pulse |

## Where the sources live

| Path | Contents |
|---|---|
| `maglatchlib/` | the Python package with the kit set-up, the primitives and the cells |
| `xschem/` | symbols and schematics of primitives and cells |
| `benches/` | ngspice decks for the specification rows (regen, offset, energy, load_shift, the flip bench's decks and the pulse generator's pulse bench) and for the hand model comparison |
| `testcells/` | the SPICE schematics of the primitives' test cells, which `signoff/primitives.toml` signs off at three sizes each |
| `signoff/` | one sign-off configuration per block, the locked limits and the list of open items |
| `doc/` | reStructuredText documents, among them the latch cell's guide `latch.rst`, the latch study `latch_study.rst`, the hand model `hand_model.rst`, the layout check `layout_check.rst`, the flip-probability bench `flip.rst`, the pulse generator's guide `pulse_gen.rst` and the design review table |
| `tests/` | pytest tests, and under `tests/faults/` the patches of the planted faults that `signoff run` applies to a copy |

Everything generated lands in `build/`, which is never committed. Netlists go to `build/netlist/NAME.spice` and layouts to `build/gds/NAME.gds`, the primitives' test cells among them.

## Tools

The flow uses these tools. They are installed on the machine, not in this repository.

| Tool | Used for |
|---|---|
| xschem | schematics, netlisted in batch mode with the kit's xschemrc |
| ngspice | the benches, with the kit's models |
| KLayout | layout generation in Python with the kit's PCells |
| `signoff` | DRC with the kit's KLayout deck, LVS and extraction with Magic and Netgen, and the specification rows on the extracted netlists |

`PDK_ROOT` must point to the folder that holds the `ihp-sg13g2` kit, and `PYTHON_EXE` to a Python 3.11 or newer that has `klayout` and `numpy`.

## Building and signing off

To build every netlist and layout from source and run `signoff run` on every configuration in `signoff/`, type

    make

To run the tests, type

    make test

Either command first makes a Python environment in `build/venv` with pytest and the package installed. `make test` also netlists the schematics, since some tests read the netlists. Each sign-off run writes its output to `build/signoff-NAME.txt`.

To compare the hand model of regeneration with the extracted latch and rewrite its tables in `doc/hand_model_table.rst`, type

    make hand-model

To check the end dummies of every matched row and the guard rings of every built cell, which `make` also does before it signs off, type

    make check-layout

The check and its findings are described in `doc/layout_check.rst`.

To rerun the study of the first buffer stage and rewrite its tables in `doc/latch_buffer_study_table.rst`, type

    make buffer-study

Six targets run the latch benches' long forms and checks for the study, outside CI. Their figures are in `doc/latch_study.rst`.

| Target | What it runs |
|---|---|
| `make offset-long` | the offset bench on seeds 1 to 300, through `signoff sim` |
| `make offset-compare` | the offset bench beside the full-length search `benches/offset_full.sp` on seeds 1 to 30, with the CPU time of each |
| `make flip-long` | the flip bench at the five corners with 700 decisions at each main level and seeds offset by 1000, into `build/flip-long/` |
| `make flip-check` | 300 early-stopped decisions of the flip bench at tt and at ss_hot against the same decisions run to the full strobe, into `build/flip-check/` |
| `make energy-step` | the energy bench at its CI step beside a 2 ps step at the five corners, with the CPU time of each; it fails at a difference of 0.5 % or more |
| `make foot-junction` | the regen and energy benches at the five corners and the flip bench at ss_hot and ff_hot, on the extracted latch and on a copy whose foot node carries its drawn junction, into `doc/latch_foot_junction_table.rst` |

## Reading the verdict

A configuration is signed off only when the last line of its run is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, the list of open items, with the reason it is still open. `make` runs every configuration and then fails if any run ended in `SIGNOFF FAIL` or `SIGNOFF ERROR`.
