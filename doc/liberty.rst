Characterisation and the Liberty view
=====================================

The char stage (``parload.char``) takes the NLDM tables and input pin capacitances of each characterised cell from ngspice runs of its RC extraction, and writes one Liberty library per cell and corner, ``build/lib/CORNER/CELL.lib``. The tables are measured by the header conventions of the kit's Liberty of the same library and corner, so that they compare entry by entry with the kit's, and no value of the kit's tables is written. The characterised cells are ``char_cells`` of ``config/cells.toml`` (nand2_8 of sky130_fd_sc_hdll and sky130_fd_sc_hd), at tt, ss and ff. The sign-off judges the written libraries with its checks ``liberty``, ``logic``, ``arcs`` and ``reference``, and the project takes the kit median of each cell from the sign-off's report.

Netlists, models and headers
----------------------------

Every cell is simulated from the RC netlist that ``signoff extract`` writes for the configuration that lists it with ``parasitics = "rc"``, the netlist the sign-off simulates, and a subcircuit with no resistor is refused. The corner's device models are the header of the driver stage (``libs.tech/combined``, file by file, with the corner's temperature and supply). The kit's headers, index values, ``when`` states, pin attributes and pg_pin groups come from ``parload.kitlib``, which reads each kit Liberty once and keeps what it took under ``build/kitlib``. The cell's area is the SIZE of its MACRO in the kit's cell LEF (``sky130_fd_sc_hd.lef``, ``sky130_fd_sc_hdll_merged.lef``), cited by file and line in a comment of the written cell.

Arcs and side states
--------------------

Each timing group of the kit's output pin gives one timing group of the written cell, with its related_pin, timing_sense and timing_type. The side states of a group are the levels of the other inputs under which the related pin switches the output, found from the pin's function. Where the kit writes the group with ``when``, only the states it allows are simulated and the group is written with the same ``when``; hdll nand2_8 carries ``(B)`` and ``(A)``, hd nand2_8 carries none. Where several states remain, every state is simulated and each table entry is the largest over the states, which is the slowest state entry by entry. Every state in which a related pin switches the output must stand in some kit group of that pin. A state that none allows, a state whose sense differs from the kit's timing_sense, and a timing type other than combinational are errors.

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

Each run stops once the related pin is within 1% of its final rail and the output has passed 90% of its swing (a behavioural source ``done`` and ``stop when``), so a point's window follows its own delay and slew without an estimate, and a delay below zero still sees the input's 50% crossing. The stop time, 200 ns, only bounds a run whose output never gets there, and a measurement that such a window leaves out is an error that names the cell, the arc, the point and the corner, as is a failed ngspice run (the first point whose data is missing is named).

The maximum step of each point follows its expected 20-80% time. The first run of the process, at the smallest slew into the largest load, gives the edge's effective resistance R from its 20-80% time divided by ln 4 times the load. Every point's expected time is then the root sum of squares of ln 4 R C, 5% of the ramp and 5 ps, and its maximum step is a thirtieth of that. A point with fewer than 12 accepted time points inside its 20-80% transition is run again with the step halved, at most twice, after which it is an error. Every run uses ``.option klu reltol=1e-4``. Results are kept under ``build/char/CORNER/CELL``, keyed by the hash of the subcircuit, the model header, the deck template and every parameter of the run.

The table runs are checked three ways. A made-up cell of a 10 kohm resistor into 20 fF gives delays and 20-80% times within 0.5% of the closed form of a ramp into an RC node, for both edges (``tests/test_char.py``). A table of hdll nand2_8 at tt (A to Y with B high, both edges, the kit's 7 by 7 grid) was run by the benchmark (``scripts/benchmark.py --stage point``) against the same points without klu, with a fixed maximum step of 0.5 ps and reltol 1e-5: the worst difference was 0.110% on delay (0.73 ps of 663.6 ps) and 0.034% on transition, and the product table took 30.2 core-seconds for both edges against 60.4 and 59.2 for the reference's two edges (the benchmark on commit 43c415a, on three cores of eight beside a CI run). The sign-off's ``arcs`` check simulates every written table again at a grid point, a point between points and at any sharp bend.

Points between the index
------------------------

The kit's grids are 7 by 7 (the ss files index slews to 5 ns), and bilinear interpolation between them misses the bound of 5% or 2 ps at some points. The full build (``parload run``) therefore runs a midpoint study for every group of every cell and corner before the tables (``parload.char.study``). It simulates the arithmetic midpoint of every slew interval at each grid load, of every load interval at each grid slew, and the centre of every cell of the grid, takes the slowest state as the tables do, and compares each of the four tables with bilinear interpolation of the grid. A midpoint misses where interpolation takes more than 80% of the bound, which leaves the rest for the difference between these runs and the sign-off's own. A slew interval with a missed midpoint at any grid load gets its midpoint as a new index point, and so does a load interval. A centre that misses adds the point on the axis whose edge midpoints beside it come nearer the bound. The study repeats on the refined grid, simulating only midpoints not yet simulated, until nothing misses. A group that still adds points after three rounds is an error naming the cell, pin, corner and midpoints. The interpolation is tested off the grid in both axes and in the last interval on a 3 by 3 table whose entries all differ (``tests/test_char_tables.py``).

The added points are written to ``config/char_grid.toml``, which the full build generates and which is committed. Each entry holds the hash of what its study ran on: the subcircuit, the model header, the deck template, the settings of the table runs and the study, the states and the kit's grid. The CI sample (``parload run --sample``) characterises the kit's index plus these points without repeating the study, and stops when an entry of a characterised cell is missing or was made on other inputs. A point outside the kit's index is an error.

Points added by the full build of this release (``parload run --stage char`` on eight cores), slews in ps and loads in fF, with the rounds and the largest share of the bound at any midpoint of the final grid:

.. list-table::
   :header-rows: 1
   :widths: 16 8 6 28 26 8 8

   * - Cell
     - Corner
     - Pin
     - Added slews (ps)
     - Added loads (fF)
     - Rounds
     - Worst share
   * - hdll nand2_8
     - tt
     - A
     - 87.8, 466.5, 1075.4
     - 38.26, 125.9
     - 2
     - 0.80
   * - hdll nand2_8
     - tt
     - B
     - 1075.4
     - 125.9
     - 2
     - 0.78
   * - hdll nand2_8
     - ss
     - A
     - 151.5, 426.8, 1202.4, 3387.4
     - 136.9, 458.5
     - 3
     - 0.71
   * - hdll nand2_8
     - ss
     - B
     - 426.8, 1202.4, 3387.4
     - 136.9
     - 3
     - 0.61
   * - hdll nand2_8
     - ff
     - A
     - 70.5, 87.8, 1075.4
     - 45.31, 156, 537
     - 3
     - 0.78
   * - hdll nand2_8
     - ff
     - B
     - 466.5, 1075.4
     - 13.16, 45.31, 156
     - 3
     - 0.59
   * - hd nand2_8
     - tt
     - A
     - 466.5, 1075.4
     - 48.72, 171, 600
     - 2
     - 0.79
   * - hd nand2_8
     - tt
     - B
     - 466.5, 1075.4
     - 48.72, 171
     - 2
     - 0.70
   * - hd nand2_8
     - ss
     - A
     - 426.8, 1202.4, 3387.4
     - 48.69, 170.9, 599.5
     - 3
     - 0.75
   * - hd nand2_8
     - ss
     - B
     - 426.8, 1202.4, 3387.4
     - 170.9
     - 3
     - 0.68
   * - hd nand2_8
     - ff
     - A
     - 466.5, 1075.4
     - 59.4, 219.7, 812.4
     - 2
     - 0.74
   * - hd nand2_8
     - ff
     - B
     - 466.5, 1075.4
     - 16.06, 59.4, 219.7
     - 2
     - 0.71

The study cost 3,754 core-seconds over the three corners (1,017, 1,430 and 1,307) in 120 ngspice processes and 10,762 runs. The CI sample then plans 658, 726 and 748 runs at tt, ss and ff in 8 ngspice processes each.

Pin capacitance
---------------

Each input's rise and fall capacitance is the charge that a 200 ps ramp of the pin draws, over the swing, with the output unloaded, taken in every state in which the pin switches the output and the largest kept (the capacitance deck of the driver stage). The Liberty ``capacitance`` is the mean of the two. At hdll nand2_8 pin A at tt, with B high, charge over swing gives 20.395 fF rising and 20.392 fF falling. A second simulation of another kind, a 1 ps step up and later down through 10 kohm into the pin, timed from 10% to 90% of the swing (C = t / (R ln 9)), gives 20.027 fF rising and 23.082 fF falling (``tests/test_char.py``, bound 15%). A time to half supply counts only the charge that has moved by then, and gives 20.1 fF rising and 15.8 fF falling.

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

The sign-off compares the kit's tables, interpolated, at every index point of the written tables, so an added point also compares the kit's own interpolation error. The char stage therefore prints, for every cell and corner it characterises, left out or not, a second median at the kit's own index points alone (``kit_points`` in ``build/char/summary.json``), which keeps the figure of a left-out cell measured in every build.

Medians against the kit from ``signoff run`` of a configuration that holds both cells at all three corners, on the libraries of the committed grid (the run that decided what is left out), with the char stage's median at the kit's own index points beside them:

.. list-table::
   :header-rows: 1
   :widths: 16 8 9 10 10 33 14

   * - Cell
     - Corner
     - Entries
     - Median
     - At kit points
     - Worst entry
     - Written
   * - hdll nand2_8
     - tt
     - 616
     - 4.04%
     - 4.17%
     - 885% (A to Y cell_fall, index 9 0)
     - yes
   * - hd nand2_8
     - tt
     - 684
     - 3.89%
     - 3.81%
     - 2651% (A to Y cell_fall, index 7 0)
     - yes
   * - hdll nand2_8
     - ss
     - 716
     - 12.44%
     - 13.50%
     - 33.3% (A to Y cell_rise, index 0 0)
     - left out
   * - hd nand2_8
     - ss
     - 720
     - 11.64%
     - 12.26%
     - 27.9% (A to Y cell_fall, index 9 0)
     - left out
   * - hdll nand2_8
     - ff
     - 760
     - 4.88%
     - 4.55%
     - 2666% (B to Y cell_fall, index 7 4)
     - yes
   * - hd nand2_8
     - ff
     - 720
     - 15.76%
     - 15.71%
     - 4482% (A to Y cell_fall, index 6 1)
     - left out

At tt and ff the worst entries lie at an added slew, where the kit's cell_fall, interpolated between its own index points, is within 3.3 ps of zero or below it (1.35 ps against the char run's 37.0 ps for hd nand2_8 at tt), so a difference of tens of ps is a large share. At ss the worst are full-size entries, 60.5 ps against the kit's 90.7 ps (hdll) and 716 ps against 992 ps (hd).

The library figures of that run were 3.97% at tt, 12.07% at ss and 12.04% at ff. The cells left out stand on ``signoff/pending``: hd nand2_8 at ff under the sign-off's key, and both cells at ss as ``plan:0.3:left_out:CELL/ss``, because ss then has no lib in either configuration and the sign-off fails no item for a corner without lib in a configuration with spec rows.

The cause was measured at three kit points of each edge of hd nand2_8, A to Y with B high (index points 1, 4 and 7 of both axes), by running the same points with the models of ``libs.tech/ngspice`` (``.lib`` of the corner's section) in place of ``libs.tech/combined``. Delay against the kit's table:

.. list-table::
   :header-rows: 1
   :widths: 12 12 38 38

   * - Corner
     - Edge
     - libs.tech/combined
     - libs.tech/ngspice
   * - tt
     - fall
     - +0.9%, +5.1%, +6.6%
     - -7.1%, -3.4%, -2.2%
   * - ss
     - fall
     - -20.3%, -10.4%, -8.7%
     - -9.1%, -0.5%, +0.3%
   * - ss
     - rise
     - -26.7%, -10.7%, -11.6%
     - -18.1%, -4.9%, -6.4%
   * - ff
     - fall
     - +11.2%, +22.1%, +16.6%
     - -7.3%, -4.2%, -3.4%
   * - ff
     - rise
     - +15.9%, +6.3%, +12.9%
     - -11.5%, -6.8%, -7.0%

At ss and ff the kit's tables lie nearer the ``libs.tech/ngspice`` models, while at tt the two model sets lie about as near. The sign-off simulates ``libs.tech/combined``, and its ``arcs`` check holds the tables to its own runs, so the tables stay on those models and the cells stay left out.

In both sign-off runs the ``arcs`` check agreed with the written tables at every point it drew but a few, all at slow input ramps: two points between the index of hdll nand2_8 at ff, and five of hdll nand2_8 at ss in the run with every cell. At each of them the sign-off's own deck, run again here, gives waveforms whose crossings, read by linear interpolation, agree with the table within the bound (within 0.7 ps or 0.5% at the seven points), and so does a char run at a twentieth of the step, while the figure the sign-off reports lies 2 to 16% away. The two at ff stand on ``signoff/pending`` as tool rows, with ``tests/test_char.py`` (``test_points_the_signoff_reads_apart``) standing in, and the five at ss went with the corner.

Builds and cost
---------------

``parload run --sample`` characterises the CI sample on the committed grid, and ``parload run`` runs the study first and rewrites ``config/char_grid.toml``. Both print the planned runs of each corner before simulating and the count after, write ``build/char/summary.json`` with the count of every table process, and print each left-out cell. A run is one transient, and each table process adds its calibration run. ``scripts/benchmark.py --stage char [--sample]`` runs the stage in a fresh build folder and prints processes, runs and core-seconds per corner and per table.

In ``.ci/run`` on a fresh clone of commit 43c415a, on two cores, the char stage of the CI sample ran 666, 734 and 756 runs (660, 728 and 750 transients and the capacitance runs) in 10 ngspice processes a corner, for 231.4, 244.1 and 274.9 core-seconds at tt, ss and ff. The sample build (wire model, driver tables and char stage) took 1,222 s, the tests 169 s and the sign-off 223 s, and the whole run 26 min 54 s.

``parload samples`` copies the built Liberty of hdll nand2_8 at tt to ``samples/lib/tt/``, which the sign-off's ``rebuilt`` check compares with every fresh build.
