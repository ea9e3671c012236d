# parload

Parload characterises load limits of standard cells. For each output pin of six sky130_fd_sc_hdll cells (a21oi_4, mux2_8, ebufn_2, xor2_1, nand2_8, dfrtp_2), shown beside their sky130_fd_sc_hd twins, it states how much wire and fanout the pin may drive before output slew or electromigration sets the limit, and it writes Liberty, Verilog, SPEF, SDF and datasheets. Every number comes from the project's own Magic and ngspice runs on the kit's layouts and netlists.

Release 0.1 is the wire model: the parametrised capacitance method of "Integrated interconnect circuit modeling for VLSI design" (sections 4, 6 and 7), fitted to Magic extractions of five-line and single-line structures over the substrate on met1, met2 and met3, and compared with OpenRCX's rule tables and the technology LEF of the kit. The method, the figures and the runs that made them are described in `doc/wire_model.rst`.

Release 0.2 is the solver and the driver. The solver is a small MNA transient solver (trapezoidal, fixed and adaptive step, bordered nodes for one nonlinear source or for the two coupled nodes of a buffered cell), with a reader of the SPICE subset that the RC decks use and a builder of distributed RC lines from the wire model; it is compared with ngspice on a fixed set of RC decks (`doc/solver.rst`). The driver tables I(t, Vout) of the combinational cells are taken from ngspice runs of the cells' RC extractions, read against the kit's Liberty headers, and drive the solver's lines. A cell whose output stage an internal node drives alone (mux2_8) has a two-stage driver: tables of its first stage into the held internal node, a DC table of its output stage, and the capacitances at both nodes; the sign-off bench `cellwire` compares cell plus line in the solver with ngspice of the extracted cell (`doc/driver.rst`).

Release 0.3 begins with the char stage and the Liberty view. The NLDM tables (cell_rise, cell_fall, rise_transition and fall_transition) and the input pin capacitances of nand2_8 and xor2_1 in both libraries are taken from ngspice runs of the cells' RC extractions at tt, ss and ff, on the kit's index plus the points that a midpoint study adds, and written as one Liberty library per cell and corner under `build/lib/CORNER/` with the kit's header conventions (`doc/liberty.rst`). The kit median of each cell is taken from the sign-off's report by `parload median`, and a cell whose median misses 10% at a corner is left out of that corner's library and listed on `signoff/pending`. `parload cause` measures the candidate causes of xor2_1's difference from the kit: its tables on the kit's CDL, the C-only and the RC extraction and the `libs.tech/ngspice` models, the layout's device sizes against the CDL (`parload.devices`), its internal nodes and an input shaped by a kit buffer.

The limits stage states the load limits of each output pin of the same cells at every corner (`doc/limits.rst`): the slew-limited load by bisection on ngspice runs of the extracted cell, the EM-limited load of the met1, met2 and met3 paths at 50, 200 and 1000 million transitions per second, from the solver with the pin's driver tables toggling against the current entries of the kit's technology LEF, and the toggle limit. The least of the slew-limited load and the EM-limited loads at 1000 MT/s is written as `max_capacitance` on the output pin of every Liberty file, and each cell and corner gets a report under `build/limits/`.

## Set-up and use

The machine needs Python 3.11, Magic, ngspice, the sky130A kit under `$PDK_ROOT` and the sign-off command `signoff`. Everything else is installed from PyPI into `.venv` in the checkout. Every ngspice run starts in the kit's compatibility mode, with `libs.tech/combined/spinit` as its `.spiceinit`, as the sign-off's runs do, and a run whose log does not show that mode fails.

The main job builds the wire model of every configured layer, its report and the result store, the driver tables of the eight combinational cells at every corner with their cellwire comparison, the char stage with its midpoint study (which rewrites `config/char_grid.toml`), the limits stage (which rewrites `config/limits_grid.toml` where a slew-limited load lies past the kit's index) and the Liberty, under `build/`. One flow module (`parload.flow`) runs the stages in order and calls the benches' comparisons:

    python3 -m venv .venv && .venv/bin/pip install -q -e '.[test]' && .venv/bin/parload run

The tests:

    python3 -m venv .venv && .venv/bin/pip install -q -e '.[test]' && .venv/bin/python -m pytest -q

CI runs `.ci/run`, which builds the CI sample (`parload run --sample`: the wire model, the driver tables that the bench `cellwire` reads, for hdll xor2_1, hdll and hd nand2_8 and hdll mux2_8, the char and limits stages of nand2_8 and xor2_1 in both libraries at three corners on the committed grids, and their Liberty), runs the tests, prints `signoff/pending`, runs the sign-off, and then takes the kit median of each cell from the sign-off's report (`parload median`), which fails when a cell in the library is over 10% at a corner. Each step prints its time.

## Sign-off

The project is judged by `signoff`, a tool the project needs and does not contain. `signoff run signoff/parload.toml` reads the configuration, which includes the locked limits in `signoff/parload.limits.toml`, judges the written Liberty (checks `liberty`, `logic`, `arcs` and `reference`) and the committed sample under `samples/` (`rebuilt`), and runs the sign-off benches `wire`, `cellwire` (one per bench cell) and `em` (one per characterised cell) at the tt, ss and ff corners. Its fault entries plant deliberate bugs from `tests/faults/` and expect a check or test to fail, among them `greatest_load`, a `max_capacitance` that takes the greatest of the loads. The full build of twelve cells extracts its netlists with `signoff/parload_full.toml`, which includes the same locked limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that all stand on `signoff/pending`, the one list of unmet figures and unbuilt parts.

## Layout

| path | contents |
|---|---|
| `src/parload/` | the package (`parload.wire` for release 0.1; `parload.solver`, `parload.rcline`, `parload.measure`, `parload.units`, `parload.spice`, `parload.kitlib`, `parload.netlists`, `parload.logic`, `parload.driver` for release 0.2; `parload.char`, `parload.devices`, `parload.limits` and `parload.marking` for release 0.3; `parload.benches` for the sign-off benches `wire`, `cellwire` and `em`; `parload.flow`, which runs the stages) |
| `decks/wire/` | structure deck template, KLayout and Magic scripts, playback deck |
| `decks/rcline/` | RC line and testbench templates, run by the solver and by ngspice |
| `decks/driver/`, `decks/cellwire/` | driver table, side-state pick and capacitance decks, and the output stage and its capacitances of a buffered cell; cell plus line decks for ngspice and the solver |
| `decks/limits/` | the slew-limited load deck (every candidate of a round in one ngspice process) and the toggle decks for the solver and ngspice |
| `decks/char/` | the NLDM table deck, one ngspice process an arc, state and edge; the internal node and buffer-driven decks of the cause study |
| `config/` | grids and fit settings of the wire model, the cell set and corners, `char_grid.toml`, the index points that the midpoint study added, `limits.toml`, the toggle rates, EM paths and search settings, and `limits_grid.toml`, the load points added past the kit's index (both grids generated by `parload run`) |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `samples/` | the committed Liberty of hdll nand2_8 at tt and hd xor2_1 at ss, compared with a fresh build by the sign-off (regenerated by `parload run --sample` and `parload samples`) |
| `tests/` | pytest suite; `tests/cases/` inputs written here, `tests/fixtures/` files taken from the kit, `tests/faults/` deliberate-bug patches |
| `doc/` | reference manual and the design review table |
| `scripts/` | benchmark of the wire stage, the solver, the driver, char and limits stages, with the CI sample's run count against the plan's cap |
