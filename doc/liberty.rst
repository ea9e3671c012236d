Characterisation and the Liberty view
=====================================

The char stage (``parload.char``) takes the NLDM tables and input pin capacitances of each characterised cell from ngspice runs of its RC extraction, and writes one Liberty library per cell and corner, ``build/lib/CORNER/CELL.lib``. The tables are measured by the header conventions of the kit's Liberty of the same library and corner, so that they compare entry by entry with the kit's, and no value of the kit's tables is written. The characterised cells are ``char_cells`` of ``config/cells.toml`` (nand2_8 of sky130_fd_sc_hdll and sky130_fd_sc_hd), at tt, ss and ff. The sign-off judges the written libraries with its checks ``liberty``, ``logic``, ``arcs`` and ``reference``, and the project takes the kit median of each cell from the sign-off's report.

Netlists, models and headers
----------------------------

Every cell is simulated from the RC netlist that ``signoff extract`` writes for the configuration that lists it with ``parasitics = "rc"``, the netlist the sign-off simulates, and a subcircuit with no resistor is refused. The corner's device models are the header of the driver stage (``libs.tech/combined``, file by file, with the corner's temperature and supply). The kit's headers, index values, ``when`` states, pin attributes and pg_pin groups come from ``parload.kitlib``, which reads each kit Liberty once and keeps what it took under ``build/kitlib``. The cell's area is the SIZE of its MACRO in the kit's cell LEF (``sky130_fd_sc_hd.lef``, ``sky130_fd_sc_hdll_merged.lef``), cited by file and line in a comment of the written cell.

Arcs and side states
--------------------

Each timing group of the kit's output pin gives one timing group of the written cell, with its related_pin, timing_sense and timing_type. The side states of a group are the levels of the other inputs under which the related pin switches the output, found from the pin's function. Where the kit writes the group with ``when``, only the states it allows are simulated and the group is written with the same ``when``; hdll nand2_8 carries ``(B)`` and ``(A)``, hd nand2_8 carries none. Where several states remain, every state is simulated and each table entry is the largest over the states, which is the slowest state entry by entry. A state whose sense differs from the kit's timing_sense, and a timing type other than combinational, are errors.

Table runs
----------

One ngspice process runs every point of one group, state and output edge (``decks/char/table.sp``): the cell with its side inputs tied to the rails, a straight ramp on the related pin and a lumped load on the output. A ``.control`` block sets the ramp and load of each point with ``alterparam`` and ``reset`` and writes the related pin and the output. The ramp's full swing is the inverse of ``library_transition`` of the point's input transition with the header's derate (a 1.5 ns transition is a 1.875 ns ramp in hdll and 2.5 ns in hd), and it starts at 20 ps.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Definition
   * - cell_rise, cell_fall
     - 50% crossing of the related pin to the 50% crossing of the output, the output searched from the start of the ramp, so that a delay below zero is measured
   * - rise_transition, fall_transition
     - the output's 20-80% time, divided by the header's slew_derate_from_library (0.75 in hdll, 1.0 in hd)

Each run stops once the output has passed 90% of its swing (``stop when``), so a point's window follows its own delay and slew without an estimate. The stop time, 200 ns, only bounds a run whose output never gets there, and a measurement that such a window leaves out is an error that names the cell, the arc, the point and the corner, as is a failed ngspice run (the first point whose data is missing is named).

The maximum step of each point follows its expected 20-80% time. The first run of the process, at the smallest slew into the largest load, gives the edge's effective resistance R from its 20-80% time divided by ln 4 times the load. Every point's expected time is then the root sum of squares of ln 4 R C, 5% of the ramp and 5 ps, and its maximum step is a thirtieth of that. A point with fewer than 12 accepted time points inside its 20-80% transition is run again with the step halved, at most twice, after which it is an error. Every run uses ``.option klu reltol=1e-4``. Results are kept under ``build/char/CORNER/CELL``, keyed by the hash of the subcircuit, the model header, the deck template and every parameter of the run.

The table runs are checked three ways. A made-up cell of a 10 kohm resistor into 20 fF gives delays and 20-80% times within 0.5% of the closed form of a ramp into an RC node, for both edges (``tests/test_char.py``). A table of hdll nand2_8 at tt (A to Y with B high, both edges, the kit's 7 by 7 grid) was run by the benchmark (``scripts/benchmark.py --stage point``) against the same points without klu, with a fixed maximum step of 0.5 ps and reltol 1e-5: the worst difference was 0.110% on delay and 0.034% on transition, and the product table took 40.0 core-seconds for both edges against 73.3 and 64.5 for the reference's two edges. The sign-off's ``arcs`` check simulates every written table again at a grid point, a point between points and at any sharp bend.

Points between the index
------------------------

The kit's grids are 7 by 7 (the ss files index slews to 5 ns), and bilinear interpolation between them misses the bound of 5% or 2 ps at some points. The full build (``parload run``) therefore runs a midpoint study for every group of every cell and corner before the tables (``parload.char.study``). It simulates the arithmetic midpoint of every slew interval at each grid load, of every load interval at each grid slew, and the centre of every cell of the grid, takes the slowest state as the tables do, and compares each of the four tables with bilinear interpolation of the grid. A slew interval whose midpoint misses gets its midpoint as a new index point, and so does a load interval. A centre that misses adds the point on the axis whose edge midpoints beside it come nearer the bound. The study repeats on the refined grid, simulating only midpoints not yet simulated, until nothing misses, at most three rounds. The interpolation is tested off the grid in both axes and in the last interval on a 3 by 3 table whose entries all differ (``tests/test_char_tables.py``).

The added points are written to ``config/char_grid.toml``, which the full build generates and which is committed. The CI sample (``parload run --sample``) characterises the kit's index plus these points without repeating the study. A point outside the kit's index is an error.

Points added by the full build of this release (``parload run --stage char`` on eight cores), slews in ps and loads in fF; every group converged, in two rounds but one (hd ff B, three):

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 33 33

   * - Cell
     - Corner
     - Pin
     - Added slews (ps)
     - Added loads (fF)
   * - hdll nand2_8
     - tt
     - A
     - 1075.4
     - 38.26, 125.9
   * - hdll nand2_8
     - tt
     - B
     - 1075.4
     - 125.9
   * - hdll nand2_8
     - ss
     - A
     - 151.5, 426.8, 1202.4, 3387.4
     - none
   * - hdll nand2_8
     - ss
     - B
     - 426.8, 1202.4, 3387.4
     - none
   * - hdll nand2_8
     - ff
     - A
     - 87.8, 1075.4
     - 45.31, 156.0
   * - hdll nand2_8
     - ff
     - B
     - 1075.4
     - 45.31, 156.0
   * - hd nand2_8
     - tt
     - A
     - 1075.4
     - 48.72, 171.0
   * - hd nand2_8
     - tt
     - B
     - 1075.4
     - 48.72, 171.0
   * - hd nand2_8
     - ss
     - A
     - 426.8, 1202.4, 3387.4
     - 170.9
   * - hd nand2_8
     - ss
     - B
     - 426.8, 1202.4, 3387.4
     - none
   * - hd nand2_8
     - ff
     - A
     - 1075.4
     - 59.40, 219.7
   * - hd nand2_8
     - ff
     - B
     - 466.5, 1075.4
     - 16.06, 59.40, 219.7

The study cost 2,656 core-seconds over the three corners (648, 932 and 1,076) in 92 ngspice processes and 7,972 runs.

Pin capacitance
---------------

Each input's rise and fall capacitance is the charge that a 200 ps ramp of the pin draws, over the swing, with the output unloaded, taken in every state in which the pin switches the output and the largest kept (the capacitance deck of the driver stage). The Liberty ``capacitance`` is the mean of the two. At hdll nand2_8 pin A at tt, with B high, charge over swing gives 20.395 fF rising and 20.392 fF falling, and a second simulation of another kind, a 1 ps step through 10 kohm into the pin timed to half supply (C = t / (R ln 2)), gives 20.145 fF (``tests/test_char.py``, bound 15%).

Liberty view
------------

Each file is a whole library named ``parload_CELL_CORNER`` with the kit's header conventions, so that OpenSTA, Yosys and the sign-off read it alone.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Written as
   * - header
     - delay_model, the six units as the kit writes them, the delay and slew thresholds, slew_derate_from_library, nom_process, nom_voltage and nom_temperature, one operating_conditions group with the kit's name and values, voltage_map of every kit supply, default_max_transition
   * - templates
     - one lu_table_template per distinct grid of the cell (``del_ROWS_COLUMNS``), input_net_transition by total_output_net_capacitance
   * - cell
     - area from the LEF, the kit cell's pg_pin groups
   * - input pins
     - direction, capacitance, rise_capacitance, fall_capacitance, max_transition of the kit's pin, related_power_pin and related_ground_pin
   * - output pin
     - direction, function, max_transition of the kit's pin, related power and ground pins, one timing group per kit group with related_pin, timing_sense, timing_type, ``when`` where the kit has it, cell_rise, cell_fall, rise_transition and fall_transition
   * - not written
     - max_capacitance (the limits stage), power and leakage groups

A library's name, corner or pins that differ from the kit's, an arc list that is empty, and a value that is not finite are errors.

Kit median per cell
-------------------

The sign-off's ``reference`` figure is one median over a corner's library, in which one cell can hide. ``parload median`` reads ``models/reference.CORNER.csv`` of the sign-off's out folder and takes, for every cell and corner, the median of 100 |own - kit| / |kit| over its delay and slew entries, with the worst entry. It takes the library median from the same rows and fails when it differs from the sign-off's ``kit_median_error_CORNER_extracted_pct`` by more than the rounding of the csv allows, so that the definition stays the sign-off's. A cell whose median exceeds 10% at a corner must be left out of that corner's library in every configuration: the check fails until ``signoff/pending`` lists it as ``parload:liberty:CELL/CORNER/present`` with its measured error, and fails again when a listed cell is present. A corner at which every cell is left out loses its ``lib`` in the configuration, and its cells are listed as ``plan:0.3:left_out:CELL/CORNER``; the check reads no csv for a corner without lib and fails when the sign-off judged one. The char stage reads the same rows, of both ``parload`` and ``parload_full``, and writes no library for what they list. CI runs the check after the sign-off.

The sign-off compares the kit's tables, interpolated, at every index point of the written tables, so an added point also compares the kit's own interpolation error. At the kit's own index points alone the medians below move by at most 1.1 points.

Medians against the kit from ``signoff run signoff/parload.toml`` on the work tree after the full build, with every cell in every library (the run that decided what is left out):

.. list-table::
   :header-rows: 1
   :widths: 24 10 12 14 14 26

   * - Cell
     - Corner
     - Entries
     - Median
     - At kit points
     - Written
   * - hdll nand2_8
     - tt
     - 544
     - 4.00%
     - 4.18%
     - yes
   * - hd nand2_8
     - tt
     - 576
     - 3.86%
     - 3.81%
     - yes
   * - hdll nand2_8
     - ss
     - 588
     - 12.39%
     - 13.50%
     - left out
   * - hd nand2_8
     - ss
     - 600
     - 11.54%
     - 12.26%
     - left out
   * - hdll nand2_8
     - ff
     - 612
     - 4.79%
     - 4.55%
     - yes
   * - hd nand2_8
     - ff
     - 648
     - 15.72%
     - 15.71%
     - left out

The library figures of that run were 3.89% at tt, 11.95% at ss and 12.10% at ff. In the same run the sign-off's own ngspice runs agreed with the written tables at every point that its ``arcs`` check drew at ss and ff but six. At three of them (delay and slew of one point at ss, and the point at ff) its own deck, run again, gives waveforms that agree with the table within 0.5% by linear interpolation, and at the other three a char run at the point agrees with the interpolated table within 0.4% (the tool row of ``signoff/pending``), so the difference lies between ngspice on the RC extraction and the kit's tables. Its cause, at ss and for hd nand2_8 at ff, is not measured yet. The cells left out stand on ``signoff/pending``: hd nand2_8 at ff under the sign-off's key, and both cells at ss as ``plan:0.3:left_out:CELL/ss``, because ss then has no lib in either configuration and the sign-off fails no item for a corner without lib in a configuration with spec rows.

Builds and cost
---------------

``parload run --sample`` characterises the CI sample on the committed grid, and ``parload run`` runs the study first and rewrites ``config/char_grid.toml``. Both print the planned runs of each corner before simulating and the count after, write ``build/char/summary.json`` with the count of every table process, and print each left-out cell. A run is one transient, and each table process adds its calibration run. ``scripts/benchmark.py --stage char [--sample]`` runs the stage in a fresh build folder and prints processes, runs and core-seconds per corner and per table.

``parload samples`` copies the built Liberty of hdll nand2_8 at tt to ``samples/lib/tt/``, which the sign-off's ``rebuilt`` check compares with every fresh build.
