Driver tables and cell plus wire
================================

Release 0.2 drives the RC lines of the solver with the cells themselves. For every output pin, arc, edge, input slew and corner, ``parload.driver`` records the current that the cell pushes into its output while the output is held at fixed voltages and the input switches. The table I(t, Vout) is a current-source driver in the manner of Liberty's CCS driver. The solver takes it as the nonlinear source of its bordered node, and the sign-off bench ``cellwire`` compares cell plus line in the solver with a full ngspice run of the extracted cell driving the same line.

Netlists and models
-------------------

Every cell is simulated from the RC extraction of the kit's layout that ``signoff extract`` writes, which is the very netlist the sign-off simulates. ``signoff extract`` writes an RC netlist only for a cell listed with ``parasitics = "rc"`` in the configuration it is given, and a C-only one otherwise. The driver stage reads the cell's subcircuit and refuses it when it holds no resistor, naming the cell. The CI sample extracts its cells with ``signoff/parload.toml``, which lists every bench cell. The full build extracts all twelve cells with ``signoff/parload_full.toml``, a second configuration that includes the same locked limits.

The device models of a corner are the cards of its section of ``libs.tech/combined/sky130.lib.spice``, written file by file into a header (``parload.spice.model_header``), followed by the corner's temperature and supply. A process loads them in about 0.4 core-s instead of about 8 through ``.lib`` (a small nfet deck run once each way, outside the build, 0.41 and 7.83 core-s). Every ngspice process of every stage runs through ``parload.spice.run_ngspice``: one thread, its own run folder, and an error that names the cell, the item and the corner, the deck and its log for a failed run or a log line that reports an error. A pool of threads, one per core that the process may use, runs the processes. Each stage counts its processes, transients and runs, where a run is one transient of one edge of one copy of a cell.

Kit headers
-----------

``parload.kitlib`` reads the kit's Liberty of each library and corner with liberty-parser (hd under ``libs.ref``, hdll as the gzipped files under ``$PDK_ROOT/sky130_fd_sc_hdll/nldm``). It takes the units, the delay and slew thresholds, slew_derate_from_library, the operating conditions and nom values, the voltage_map, default_max_transition, and for each cell of the cell set its pins (direction, function, capacitances, max_transition, max_capacitance) and its timing groups (related_pin, timing_sense, timing_type, ``when``, and the index and values of each table). The kit's table values are kept only for comparison. A file takes about 16 s to parse (the hdll and hd tt files, timed once outside the build), so what is taken is kept under ``build/kitlib`` keyed by the file's sha256 and the cell list.

A missing file, a line that liberty-parser cannot read, and a missing attribute are errors that name the file and the attribute. The slew thresholds must be 20% and 80% and the delay thresholds 50% for both edges, because ``parload.measure`` measures those; anything else is an error. Input ramps are built from a library transition by the inverse of ``parload.units.library_transition`` with the header's derate, so that 1.5 ns becomes a full-swing ramp of 1.875 ns in hdll (derate 0.75) and 2.5 ns in hd (derate 1.0).

Side states and picks
---------------------

The side states of an arc are the levels of the other inputs under which the related pin switches the output, found from the pin's function. Each state has its own sense. The kit's ``when`` conditions do not narrow them, but a ``when`` that names no such state is an error. The states that the tables use are chosen by simulation. For each cell and corner, three ngspice processes, one for each of the smallest, the middle and the largest kit input slew (index points 1, 4 and 7 of 7), run every related pin, state and output edge into a lumped load at the middle and at the largest point of the kit's load index. Each copy gives its 50% delay, its 20-80% output time and the peak current into its load (the load times the steepest slope of the output). The delay may be negative, because at the largest slew a fast cell's output can cross half supply before its input does (hdll a21oi_4 at ff), so the output's crossing is sought from the start of the ramp. The window runs 3 ns past the longest ramp. The copies that have not settled within 1% of their final rail run again alone in one more process with the window doubled, at most four times, and a crossing that is not found is an error that names the cell, the arc and the corner.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Table
     - Chosen as
     - Slews
   * - slew and delay
     - every state of each related pin and output edge that is the slowest, in delay or in output transition, at any of the six pick points
     - the 7 index_1 values of the kit's tables of that pin
   * - EM
     - the fastest related pin and state of each output edge, the one with the largest peak current into the largest kit load at the smallest slew
     - the smallest index_1 value

When the EM pick is also a slow state, its table at the smallest slew is shared. Where more than one state of a related pin and edge is the slowest somewhere, each has its own tables.

Driver tables
-------------

One ngspice process runs every slew of one related pin, state and output edge. Its deck (``decks/driver/table.sp``) holds 15 copies of the cell, each with its output held by a DC source: 13 voltages from 0 to VDD, and one a tenth of VDD past each rail, so that a node that rings slightly past a rail is interpolated and not extrapolated. The side inputs are tied to the rails, and the related pin of every copy is driven by one straight ramp that starts at 20 ps. A ``.control`` block sets the ramp of each slew with ``alterparam`` and ``reset`` and writes the currents of all 15 sources. The current into a holding source is the cell's output current, positive when the cell charges the node. The table's time runs from the start of the ramp.

Each transient lasts the ramp and a window after it, with a maximum step of a fortieth of the ramp between 0.5 ps and 10 ps. The window of a table starts from the cell's own settling, 1.5 times the 50% delay plus the 20-80% output time of the arc's pick into the middle kit load at the nearest picked slew, and never shorter than 0.2 ns. A slew whose currents still move by more than 0.5% of their peak over the last tenth of its window, and over its last 0.15 ns at least, runs again with its window doubled, alone in one more process, at most five times, after which it is an error. Without the least tail a short window's last tenth would pass a slow drift, which the fixed window of 1.5 ns never judged over less than 0.15 ns. At half supply a settled table's current must pull against the edge before the ramp and with it at the end, or the table is an error, so a related pin that does not switch the output cannot give a flat table. The sense is judged on settled tables only, because a slow cell may not have turned by the end of its first window. A caller without picks, as in the tests of a made-up cell, gets the fixed window of 1.5 ns. Tables are kept under ``build/driver/CORNER/CELL`` keyed by the hash of the cell's subcircuit text, the header's model files, parameters, options (less a seed), temperature and supply, the kit's ngspice init, the corner, the deck template and every parameter of the run, and a table found there is not simulated again. The sample build and the sign-off bench therefore share their tables. Two threads that need the same key take turns, so that the second reads the first one's result instead of running ngspice in the same run folder.

The table holds the output at fixed voltages, so the current that charges the cell's own output capacitance is not in it. That capacitance is measured with the same netlist (``decks/driver/caps.sp``). With the inputs at the final levels of the edge, the held output is swept from 0 to VDD and back in 200 ps each way. At one voltage the two sweeps differ only in the sign of the capacitive current, so C = (I_down - I_up) / (2 dV/dt), averaged from 10% to 90% of VDD. On a made-up cell of a resistor and a 20 fF capacitor the method returns 20.00 fF (``tests/test_driver.py``). Input capacitance is charge over swing of one 200 ps ramp of the pin, rise and fall, with the side inputs in the state of the case and the output unloaded.

In the solver
-------------

``DriverTable.current`` interpolates the table bilinearly in time and voltage. Before the first time point it holds the first row, after the last it holds the settled row, and past the outermost voltages it extends the slope of the last interval. ``DriverSource`` places one table per edge at the start of its input ramp, and the ramp's start and end are corners that the solver lands on. A table is the cell's answer to one edge from a settled state, so a table that would take over before the one before it has settled (every current within 0.5% of the peak of its final value) is an error. Edges closer than that, as at the highest toggle rates of the EM limits, are not modelled yet. The output capacitance is one linear capacitor at the driver node, the mean of the two edges' values, because the deck holds no element that changes with the edge. The solver treats the source with its bordered Newton iteration, and the factored network is not rebuilt inside it.

A solver corner and the same time read back from a deck differ in the last bits of a double. Corners closer than 1e-9 of the stop time count as one, because a step between them made the error estimate divide by zero.

``fit_thevenin`` fits a ramp behind a series resistance to a table as the hand check. The resistance is the effective resistance of the settled table from the rail that the output leaves to half supply, (1 / ln 2) times the integral of dV / I, so that it charges a lumped load to half swing in the time the settled cell takes. The ramp follows the cell's current at the rail that the output leaves, where the other network carries none: the source's share of its swing is that current over its settled value, and the ramp runs between the times at which the share crosses 20% and 80%. Into the kit's middle load plus the output capacitance, hdll xor2_1 (A to X with B low, tt, middle slew) gives a far-end delay within 4.5% of the table on the rising edge and 10.6% over it on the falling edge, whose pull-down turns on over about 145 ps. The falling case is a listed miss in ``tests/test_driver.py``.

Buffered outputs
----------------

A held output cannot move, so a table leaves out every current that the output's own slope causes. In a single-stage cell that is the output capacitance, which is measured and added. In a cell with a buffered output the output stage's gate-drain capacitance also carries the output's slope back into the internal node that drives the stage, which then switches later than it does with the output held. A single table of hdll mux2_8 missed cell plus line by 17.8% at tt for that reason, and hd mux2_8 by 15.4%.

The stage count is decided per arc from the netlist, never by a list of cells. The devices whose channels reach the output, through other channels but not through a supply, form the output stage (``parload.driver.stages``). An arc whose related pin gates a device of the output stage is single-stage. Otherwise the gate net of the output stage that the pin reaches, through gates and channels, is the arc's internal node, and the output stage's other gates stay at their side-state levels. An input that reaches the stage through more than one internal node is an error, because the model has one. The rule is applied to the kit's CDL, and the CDL's node is found in the extraction through the net mapping of the device comparison (``parload.devices``), since hd's extraction carries no label for it. The extraction's own topology must give the same node, and a node that the CDL names but the extraction does not give is an error that names the cell and the node.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Cell
     - Internal node (CDL, extraction)
     - Stage count
   * - mux2_8
     - xb; xb in hdll, a_79_21 in hd
     - two stages for A0, A1 and S, each of which reaches X through xb alone
   * - ebufn_2
     - net35; net35 in hdll, a_27_47 in hd
     - two stages for A; TE_B gates the output stack and is single-stage
   * - xor2_1
     - none
     - single-stage: A and B gate the output stage beside the nor of A and B (inor)
   * - nand2_8, a21oi_4
     - none
     - single-stage

A two-stage arc is modelled as two nodes. The internal node's pieces are joined into one node of a copy of the extracted subcircuit, which carries the node as one more port (the resistors and capacitors between its pieces are dropped). The first stage is tabled as a single-stage cell is, but into the held internal node: 15 copies with the node held at the 15 voltages while the related pin ramps, and the output fixed at the rail it starts from. The output stage is one DC table of the current into the output against the internal node's voltage and the output's, 37 by 37 points from a tenth of VDD below ground to a tenth above VDD, from one ngspice process of 37 ``dc`` sweeps (``decks/driver/stage.sp``), with the inputs that reach the stage only through the internal node tied low. The table is interpolated bilinearly and extends its outermost slopes, and its sense (inverting or not) gives the internal node's edge.

Constant capacitances join the two nodes: the internal node to ground, the internal node to the output (the Miller capacitance) and the output to ground. They are measured with the same joined netlist (``decks/driver/stage_caps.sp``), in both final states of the arc's related pin, by the up and down sweeps of 200 ps that the output capacitance uses. The output is swept with the internal node held at either rail, which gives the output's total on its own source and the Miller capacitance on the held node's source, and the internal node is swept with the output held at either rail, which gives the internal node's total on its own source and, on the held output's source, the coupling that the output sees from the internal node. The two couplings differ. A MOS device's channel charge at its drain answers its gate more than its gate's charge answers the drain, and the output devices of mux2_8 pass through their linear region when the internal node sweeps, so the second reads larger (see Figures). The capacitance matrix of the two nodes is therefore not symmetric. The deck carries the Miller capacitance as a capacitor, with each node's capacitance to ground its total less the Miller capacitance, and the source adds the rest of the output's coupling from the internal node as one entry of the solver's capacitance matrix (``transcapacitance_f``). Every figure is the mean over both input states and both rails of the held node, so its dependence on bias is not modelled. For hdll mux2_8 at tt, with the internal node held at ground and the output swept, the Miller capacitance reads 4.05 fF, and the charge into the held node's source while the output ramps once through the same band, less the source's resting current, gives 3.95 fF. The other way round, with the output held at ground, the sweep reads 5.96 fF and one ramp of the internal node 6.08 fF, once the output stage's DC current at each voltage of the node is taken off the held output's current (``tests/test_stages.py``).

In the solver the first stage's tables drive the internal node as ``DriverSource`` drives an output, the output stage's table drives the output from both node voltages, and the one-way coupling joins the capacitance matrix (``TwoStageSource``). The two nodes are solved together by bordering: the factored network gives both nodes' open-circuit voltages and their responses to a unit current at each, and Newton on the two currents, with the 2 by 2 Jacobian of the tables, settles them, with the iteration limit, the step halving and the errors of the single node. The operating point starts Newton at the levels where the tables' currents are zero before the first edge, because from zero it followed the first stage's nearly flat pull-up below ground to a root 27 V outside the rails (``tests/test_solver.py``).

A single-stage cell whose output stage an internal node gates beside the inputs (xor2_1's inor) keeps the single-stage model. The full build measures its Miller capacitance from that node to the output in the same way, with the node held and the output swept, in both final states of the EM pin and state, and prints it (see Figures).

Bench cellwire
--------------

The sign-off bench ``cellwire`` runs once for each of hdll xor2_1, hdll nand2_8, hd nand2_8 and hdll mux2_8 at each corner (``parload bench cellwire --cell CELL``), on the netlist and model header that the sign-off gives. hdll mux2_8 stands for the two-stage driver. The CI sample lists it among its cells so that the sign-off extracts its RC netlist, and it has no Liberty yet (a row on ``signoff/pending``). It judges the product's own picks at three slews, each on two lines.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Case or line
     - Definition
   * - slow
     - the related pin with the slowest edge at the middle kit slew and load, in the state that is slowest in delay for each edge, at the middle kit slew
   * - slow_last
     - the same related pin, in the state slowest in delay for each edge at the largest kit slew, at that slew
   * - em
     - the EM pick of each edge at the smallest kit slew
   * - met1_1mm
     - 1000 um of minimum-width met1 with two quiet neighbours at the routing pitch (width and pitch from the technology LEF), no far-end load
   * - met2_200um
     - 200 um of minimum-width met2 with two quiet neighbours at the routing pitch, ending in four times the mean input capacitance of the related pin

A case whose two edges pick the same related pin and state is one pulse of that pin, and both edges' delay and slew are judged. Where the edges pick different states, as xor2_1 does, the case splits into one pulse per state (``slow_rise``, ``slow_fall``), each judging the delay and slew of its own edge. Every pulse judges the RMS and peak current of its window.

The related pin rises and later falls, so the far end makes one edge of each sense. The hold after each edge is the ramp and six time constants of the weaker edge's resistance (half the supply over the settled current there) into the line, doubled while a far end has not settled within 1% of a rail (at most three times). The line is built by ``parload.rcline``, and its segment count is doubled from 8 until no compared figure of the solver with the driver tables moves by 0.5%; the coarser line is kept. The solver (adaptive step) and ngspice (``decks/cellwire/reference.sp``, the extracted cell with its side inputs tied to the rails) run the same line deck.

The compared figures are the far-end 50% delay from the input's 50% crossing, the far-end 20-80% slew in library units, each per edge, and the RMS and peak of the current into the line at the driver node over the window of both edges. The bench prints each error in percent and ``worst_pct``, the largest magnitude, which the spec row ``cellwire_CELL_worst_pct`` bounds at 10%, the specification's bound for cell plus wire against transistor level. The average current is not a row, because the line's charge fixes it (2CV per period) for any driver that completes both edges. It is checked against C * V * rate by hand in ``tests/test_cellwire.py``.

Builds
------

``parload run --sample`` extracts the bench cells and builds, at tt, ss and ff, the picks and the tables and capacitances of the bench cases, which is all the bench reads. ``parload run`` builds the product plan of all eight combinational cells at tt, ss and ff, with the first-stage tables, the output stage and the capacitances of each two-stage related pin and state, prints the budget in runs before it simulates and the count after, and runs the cellwire comparison of every cell it built, printed as a table and kept in ``build/driver/cellwire.md``. A cell whose worst error exceeds 10% at a corner is printed as left out with its figure. The build ends with an error when such a cell has no row ``plan:0.2:left_out:CELL/CORNER`` on ``signoff/pending``, and when a listed cell now passes, so that the list follows the figures. For each two-stage case it also runs the named suspects of the residual, each against the same ngspice reference: ngspice of the cell with its internal node's pieces joined, and the solver with one reciprocal Miller capacitor. They are printed as a second table and kept in ``build/driver/cellwire_suspects.md``. The Miller capacitance of each single-stage cell whose output stage an internal node gates is printed with its readings. ``scripts/benchmark.py --stage driver`` runs the stage in a fresh build folder and prints runs, transients, processes and core-seconds per corner. ``scripts/benchmark.py --stage window --corner CORNER`` builds the product tables of hdll nand2_8 and hdll xor2_1 once in the fixed window of 1.5 ns and once in the window that starts from the cell's settling, prints the core-seconds of each, and fails when any table of the second kind differs from its fixed-window twin by more than 0.5% of its peak at any time of the fixed window's table.

Figures
-------

The sign-off in the CI run of commit caf9073 (``signoff run signoff/parload.toml`` after ``parload run --sample`` on a fresh clone, two cores) gives the following worst errors of the solver with the driver tables against ngspice of the extracted cell, over every case, line and edge:

.. list-table::
   :header-rows: 1
   :widths: 20 10 14 14 14 14 14

   * - Cell
     - Corner
     - Delay
     - Slew
     - RMS
     - Peak
     - ``worst_pct``
   * - hdll xor2_1
     - tt
     - -0.87%
     - -1.41%
     - +0.60%
     - +3.27%
     - 3.27
   * - hdll xor2_1
     - ss
     - -1.23%
     - -4.22%
     - +1.71%
     - +3.52%
     - 4.22
   * - hdll xor2_1
     - ff
     - -0.86%
     - -1.00%
     - +0.37%
     - +2.70%
     - 2.70
   * - hdll nand2_8
     - tt
     - -3.39%
     - -2.30%
     - +0.24%
     - -2.87%
     - 3.39
   * - hdll nand2_8
     - ss
     - -4.71%
     - -2.00%
     - +0.45%
     - +2.95%
     - 4.71
   * - hdll nand2_8
     - ff
     - -2.66%
     - -2.47%
     - +0.20%
     - -2.99%
     - 2.99
   * - hd nand2_8
     - tt
     - -3.01%
     - -1.91%
     - -0.17%
     - +3.78%
     - 3.78
   * - hd nand2_8
     - ss
     - -4.13%
     - +2.31%
     - +0.29%
     - +5.30%
     - 5.30
   * - hd nand2_8
     - ff
     - -3.05%
     - -2.01%
     - -0.19%
     - +3.18%
     - 3.18
   * - hdll mux2_8
     - tt
     - -6.52%
     - +6.24%
     - -1.40%
     - -6.32%
     - 6.52
   * - hdll mux2_8
     - ss
     - -6.76%
     - +9.48%
     - -1.84%
     - -9.01%
     - 9.48
   * - hdll mux2_8
     - ff
     - -6.04%
     - +1.79%
     - +1.21%
     - +4.19%
     - 6.04

hdll mux2_8 is the two-stage driver. Its worst figure is the falling edge of the em case into 200 um of met2 at every corner: the far end falls early (delay -6.52%, -6.76% and -6.04%) and, at ss, more slowly than ngspice's (slew +9.48%), within the bound of 10% and outside the aim of 5%. Its capacitances in the state of its slow case, each the mean of the readings in both final input states and at both rails, are 20.87, 17.70 and 22.51 fF from the internal node to ground, 3.68, 3.16 and 3.97 fF of Miller capacitance, 4.99, 5.93 and 4.35 fF from the output to ground, and 6.29, 4.96 and 7.03 fF of coupling from the internal node into the output, at tt, ss and ff. In the full build, over every two-stage state, the Miller capacitance reads 3.63 to 3.68, 3.12 to 3.16 and 3.92 to 3.97 fF in hdll, and 3.41 to 3.46, 2.97 to 3.01 and 3.59 to 3.64 fF in hd, at tt, ss and ff. The single-stage cells read as in the CI run of commit 7e9f39d, whose tables used the fixed window of 1.5 ns: no error of any case, line and figure moved by more than 0.14 percentage points (hdll xor2_1's rising delay into 1 mm of met1 at ff, +0.17% then +0.03%), and ``worst_pct`` by 0.045 at most (hd nand2_8 at ss). Every line converged at 8 segments except hdll nand2_8's em case into 1 mm of met1 at ss, which took 16.

In the CI run of commit caf9073 the CI sample's driver stage, with hdll mux2_8 among the bench cells, took 958 runs in 79 ngspice processes and 569.1 core-s at tt, 985 runs in 92 processes and 942.5 core-s at ss, and 986 runs in 83 processes and 621.3 core-s at ff, picks, tables and capacitances together. Of these, the run folders of hdll mux2_8 account for about 240, 511 and 306 s (the time from each deck to its last output, summed over its folders). The CI run of commit 7e9f39d, whose tables used the fixed window and whose late picks ran again with all the others, took 336.3, 527.1 and 430.0 core-s for the three single-stage bench cells. That CI run took 57 min 3 s on two cores: 2,480 s for the sample build, 420 s for the tests and 522 s for the sign-off, against 47 min 28 s (2,022, 442 and 384 s) for commit 7e9f39d.

On hdll xor2_1 at tt (``tests/test_cellwire.py``), the average current into 1 mm of met1 is 14.377 uA in the solver and 14.369 uA in ngspice against 14.341 uA for 2 C V over the 51.47 ns window (C = 205.04 fF), +0.25% and +0.20%. The same case with each edge's table replaced by the other edge's, mirrored, reads -68.7% on the rising far-end slew. The settled table current at half supply agrees with an operating point of the cell within 0.01% on both edges (``tests/test_driver.py``).

The full build's driver stage on the work tree of commit caf9073 with the comparison's suspects (``parload run --stage driver`` in a fresh build folder, six cores; the comparisons ran again in the same folder once the single-stage suspect was given a pulse of its own) gives, worst over every case, line and edge, with the single-stage model of the same cases beside mux2_8's figure:

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 12 12 12 22

   * - Cell
     - Corner
     - Delay
     - Slew
     - RMS
     - Peak
     - ``worst_pct``
   * - hdll a21oi_4
     - tt
     - +4.37%
     - -1.19%
     - +0.88%
     - +5.83%
     - 5.83
   * - hdll a21oi_4
     - ss
     - +3.44%
     - +2.28%
     - +1.28%
     - -3.76%
     - 3.76
   * - hdll a21oi_4
     - ff
     - -4.14%
     - -0.99%
     - +0.72%
     - +5.39%
     - 5.39
   * - hdll mux2_8
     - tt
     - -6.52%
     - +6.24%
     - -1.40%
     - -6.32%
     - 6.52 (one stage 17.80)
   * - hdll mux2_8
     - ss
     - -6.76%
     - +9.48%
     - -1.84%
     - -9.01%
     - 9.48 (one stage 37.78)
   * - hdll mux2_8
     - ff
     - -6.04%
     - +1.79%
     - +1.21%
     - +4.19%
     - 6.04 (one stage 15.44)
   * - hdll xor2_1
     - tt
     - -0.87%
     - -1.41%
     - +0.60%
     - +3.27%
     - 3.27
   * - hdll xor2_1
     - ss
     - -1.23%
     - -4.22%
     - +1.71%
     - +3.52%
     - 4.22
   * - hdll xor2_1
     - ff
     - -0.86%
     - -1.00%
     - +0.37%
     - +2.70%
     - 2.70
   * - hdll nand2_8
     - tt
     - -3.39%
     - -2.30%
     - +0.24%
     - -2.87%
     - 3.39
   * - hdll nand2_8
     - ss
     - -4.71%
     - -2.00%
     - +0.45%
     - +2.95%
     - 4.71
   * - hdll nand2_8
     - ff
     - -2.66%
     - -2.47%
     - +0.20%
     - -2.99%
     - 2.99
   * - hd a21oi_4
     - tt
     - -3.73%
     - +0.83%
     - +0.61%
     - +5.37%
     - 5.37
   * - hd a21oi_4
     - ss
     - +3.58%
     - +2.44%
     - +1.00%
     - -3.76%
     - 3.76
   * - hd a21oi_4
     - ff
     - -3.17%
     - +1.21%
     - +0.56%
     - +4.07%
     - 4.07
   * - hd mux2_8
     - tt
     - -5.91%
     - +6.34%
     - -1.63%
     - -6.31%
     - 6.34 (one stage 15.44)
   * - hd mux2_8
     - ss
     - -5.71%
     - +8.20%
     - -2.06%
     - -7.43%
     - 8.20 (one stage 32.67)
   * - hd mux2_8
     - ff
     - -5.25%
     - +2.45%
     - +1.03%
     - +4.08%
     - 5.25 (one stage 12.80)
   * - hd xor2_1
     - tt
     - -0.92%
     - -1.66%
     - +0.59%
     - +2.68%
     - 2.68
   * - hd xor2_1
     - ss
     - -1.06%
     - -4.07%
     - +1.64%
     - +3.64%
     - 4.07
   * - hd xor2_1
     - ff
     - -0.82%
     - +0.82%
     - -0.31%
     - +2.21%
     - 2.21
   * - hd nand2_8
     - tt
     - -3.01%
     - -1.91%
     - -0.17%
     - +3.78%
     - 3.78
   * - hd nand2_8
     - ss
     - -4.13%
     - +2.31%
     - +0.29%
     - +5.30%
     - 5.30
   * - hd nand2_8
     - ff
     - -3.05%
     - -2.01%
     - -0.19%
     - +3.18%
     - 3.18

Both mux2_8 cells pass at every corner, and none is left out. The single-stage model reads 15.44% to 37.78% on the same cases, its far end falling faster and with a higher peak current, as before. The two-stage model's largest errors lie on the falling output into 200 um of met2: the far end falls early (delay -5.25% to -6.76%), and at ss more slowly than ngspice's (slew +8.20% and +9.48%) with a lower peak (-7.43% and -9.01%). The a21oi_4 cells, single-stage, read 3.76% to 5.83%.

Each named suspect was measured on every two-stage case, as its own error against the same ngspice reference (``build/driver/cellwire_suspects.md``), worst per figure over cases and lines:

.. list-table::
   :header-rows: 1
   :widths: 18 8 20 18 18 18

   * - Cell
     - Corner
     - Two-stage model
     - Mesh joined in ngspice
     - One reciprocal Miller capacitor
     - One stage
   * - hdll mux2_8
     - tt
     - delay -6.52%, slew +6.24%, peak -6.32%
     - delay -3.00%, slew -3.17%, peak +3.83%
     - delay -6.92%, slew +6.85%, peak -6.58%
     - delay -3.84%, slew -14.69%, peak +17.80%
   * - hdll mux2_8
     - ss
     - delay -6.76%, slew +9.48%, peak -9.01%
     - delay -2.39%, slew -1.56%, peak +1.42%
     - delay -6.91%, slew +10.82%, peak -9.50%
     - delay -4.29%, slew -26.10%, peak +37.78%
   * - hdll mux2_8
     - ff
     - delay -6.04%, slew +1.79%, peak +4.19%
     - delay -3.05%, slew -4.10%, peak +4.76%
     - delay -6.49%, slew +2.06%, peak +4.08%
     - delay -4.33%, slew -12.29%, peak +15.44%
   * - hd mux2_8
     - tt
     - delay -5.91%, slew +6.34%, peak -6.31%
     - delay -2.65%, slew -3.43%, peak +4.06%
     - delay -6.34%, slew +6.87%, peak -6.52%
     - delay -3.36%, slew -12.64%, peak +15.44%
   * - hd mux2_8
     - ss
     - delay -5.71%, slew +8.20%, peak -7.43%
     - delay -2.31%, slew -1.66%, peak +1.53%
     - delay -5.87%, slew +9.27%, peak -7.88%
     - delay -3.85%, slew -23.00%, peak +32.67%
   * - hd mux2_8
     - ff
     - delay -5.25%, slew +2.45%, peak +4.08%
     - delay -2.52%, slew -4.13%, peak +4.86%
     - delay -5.74%, slew +2.70%, peak +4.01%
     - delay -3.85%, slew -10.46%, peak +12.80%

Joining the internal node's mesh, as the model does, moves ngspice's own far-end delay by -2.3% to -3.1% and its peak current by +1.4% to +4.9%, so about half of the model's early falling delay is the joined mesh, while the model's peak current errs the other way. Against one reciprocal Miller capacitor, the one-way coupling from the internal node into the output takes 0.1 to 1.3 points off every worst figure but the ff peak, which it moves by 0.1 points the other way. The extraction couples the output to signal nets other than the internal node by 0.0095 fF in hdll and 0.0096 fF in hd, of 1.79 and 1.70 fF of its coupling capacitors, and the internal node to the select's inverted node (sb, a_1259_199 in hd) by 0.23 and 0.21 fF, of 1.77 and 1.65 fF to all other signal nets, beside about 20 fF to ground; the coupling that the model leaves out is that small. What remains is the capacitances' dependence on bias, which constant capacitors do not follow and which no run here measures (``plan:0.2:stage_charge_table``).

xor2_1's output stage is gated by its nor node beside A and B, so it keeps the single-stage model. With the nor node held and the output swept, in both final states of its EM pin and state, the Miller capacitance from that node to the output reads 0.58, 0.48 and 0.64 fF in hdll (inor) and 0.55, 0.45 and 0.59 fF in hd (a_35_297) at tt, ss and ff, and with the node swept and the output held the coupling reads up to 1.28 fF (hdll, ff). Its cellwire figures are within 4.22% at every corner.

``scripts/benchmark.py --stage window --corner tt`` (on the work tree of commit caf9073, two cores) built the product tables of hdll nand2_8 and hdll xor2_1 at tt in 678.3 core-s with the fixed window and in 523.8 core-s with the window from the cell's settling (77%). nand2_8 fell from 503.5 to 329.1 core-s, and xor2_1 rose from 174.8 to 194.7, because the window that its output's delay gives is shorter than its nor node's settling and 240 of its 1,080 runs ran again. The largest difference of any table from its fixed-window twin was 0.239% of its peak (xor2_1, B rise to X fall with A high, at the fourth kit slew), within the aim of 0.5%. At ss (``--corner ss``, the same tree and cores) the two cells took 905.9 core-s with the fixed window and 765.1 core-s from the settling (84%): nand2_8 587.4 and 434.0, xor2_1 318.5 and 331.1. The largest difference there was 0.272% (the same arc at the first kit slew). The aim of half the core-seconds is not met. The window that a pick gives follows the output into a load, and xor2_1's held current follows its nor node, which settles later.

``scripts/benchmark.py --stage driver`` on the work tree of commit 4ebe542 (a fresh build folder, six cores) ran the full build's driver stage, picks, product tables of all eight cells at three corners, the cellwire comparisons and their suspects, in 10,373 runs, 818 transients and 400 ngspice processes, 5,538.0 core-s, at tt, 9,824 runs, 802 transients and 409 processes, 9,154.3 core-s, at ss, and 10,396 runs, 820 transients and 402 processes, 4,730.1 core-s, at ff, 20,260.2 core-s in all with the kit parse. The full build of the repair had taken 8,220 core-s at tt for the same eight cells with their comparisons, and its ss and ff runs covered the three single-stage bench cells alone.
