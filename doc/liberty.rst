Characterisation and the Liberty view
=====================================

The char stage (``parload.char``) takes the NLDM tables and input pin capacitances of each characterised cell from ngspice runs of its RC extraction, and writes one Liberty library per cell and corner, ``build/lib/CORNER/CELL.lib``. The tables are measured by the header conventions of the kit's Liberty of the same library and corner, so that they compare entry by entry with the kit's, and no value of the kit's tables is written. The characterised cells are ``char_cells`` of ``config/cells.toml`` (nand2_8 and xor2_1 of sky130_fd_sc_hdll and sky130_fd_sc_hd), at tt, ss and ff. The sign-off judges the written libraries with its checks ``liberty``, ``logic``, ``arcs`` and ``reference``, and the project takes the kit median of each cell from the sign-off's report.

Netlists, models and headers
----------------------------

Every cell is simulated from the RC netlist that ``signoff extract`` writes for the configuration that lists it with ``parasitics = "rc"``, the netlist the sign-off simulates, and a subcircuit with no resistor is refused. The corner's device models are the header of the driver stage (``libs.tech/combined``, file by file, with the corner's temperature and supply). Every ngspice run starts with the kit's init (``set ngbehavior=hsa`` from ``libs.tech/combined/spinit``), the compatibility mode in which the sign-off runs. Runs without it give the same figures at tt on ``libs.tech/combined`` and other figures at ss and ff and on ``libs.tech/ngspice`` (Design review, case 107). The kit's headers, index values, ``when`` states, pin attributes and pg_pin groups come from ``parload.kitlib``, which reads each kit Liberty once and keeps what it took under ``build/kitlib``. The cell's area is the SIZE of its MACRO in the kit's cell LEF (``sky130_fd_sc_hd.lef``, ``sky130_fd_sc_hdll_merged.lef``), cited by file and line in a comment of the written cell.

Arcs and side states
--------------------

Each timing group of the kit's output pin gives one timing group of the written cell, with its related_pin, timing_sense and timing_type. The side states of a group are the levels of the other inputs under which the related pin switches the output, found from the pin's function. Where the kit writes the group with ``when``, only the states it allows are simulated and the group is written with the same ``when``. A group without ``when`` takes the states of its own timing_sense, and a non_unate group every state. Where several states remain, every state is simulated and each table entry is the largest over the states, which is the slowest state entry by entry. Every state in which a related pin switches the output must stand in some kit group of that pin. A state that none allows, a ``when`` that allows a state of the other sense, and a timing type other than combinational are errors.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Cell
     - Groups of the kit, written the same way
   * - hdll nand2_8
     - A with ``(B)``, B with ``(A)``, both negative_unate
   * - hd nand2_8
     - A and B without ``when``, negative_unate
   * - hdll xor2_1
     - A with ``(!B)`` (positive_unate) and ``(B)`` (negative_unate), B with ``(!A)`` and ``(A)``
   * - hd xor2_1
     - A and B each twice without ``when``, one positive_unate (the other input low) and one negative_unate (the other input high)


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

The added points are written to ``config/char_grid.toml``, which the full build generates and which is committed. An entry belongs to one timing group, named by cell, corner, related pin, ``when`` (empty where the kit writes none) and timing sense, and holds the hash of what its study ran on: the subcircuit, the model header, the deck template, the settings of the table runs and the study, the states and the kit's grid. The CI sample (``parload run --sample``) characterises the kit's index plus these points without repeating the study, and stops when an entry of a characterised cell is missing or was made on other inputs. A point outside the kit's index is an error.

Points added by the full build of the repair (``parload run`` on six cores, in the kit's ngspice mode), slews in ps and loads in fF, with the rounds and the largest share of the bound at any midpoint of the final grid. The tt rows are the same as those of the builds made before the kit's mode.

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
     - 2
     - 0.63
   * - hdll nand2_8
     - ss
     - B
     - 426.8, 1202.4, 3387.4
     - none
     - 2
     - 0.76
   * - hdll nand2_8
     - ff
     - A
     - 70.5, 87.8, 466.5, 1075.4
     - 45.31, 156, 537
     - 3
     - 0.68
   * - hdll nand2_8
     - ff
     - B
     - 466.5, 1075.4
     - 13.16, 45.31, 156
     - 3
     - 0.61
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
     - 0.72
   * - hd nand2_8
     - ff
     - B
     - 466.5, 1075.4
     - 16.06, 59.4, 219.7
     - 2
     - 0.71
   * - hdll xor2_1
     - tt
     - A ``(B)``
     - none
     - none
     - 1
     - 0.78
   * - hdll xor2_1
     - tt
     - B ``(A)``
     - none
     - none
     - 1
     - 0.80
   * - hdll xor2_1
     - ss
     - B ``(A)``
     - 151.5, 426.8
     - none
     - 2
     - 0.77
   * - hdll xor2_1
     - ss
     - B ``(!A)``
     - 2581.1, 3387.4
     - none
     - 3
     - 0.25
   * - hdll xor2_1
     - ff
     - A ``(B)``
     - 1075.4
     - none
     - 2
     - 0.69
   * - hdll xor2_1
     - ff
     - B ``(A)``
     - 1075.4
     - none
     - 2
     - 0.77
   * - hd xor2_1
     - tt
     - A negative
     - 1075.4
     - none
     - 2
     - 0.65
   * - hd xor2_1
     - tt
     - B negative
     - 1075.4
     - none
     - 2
     - 0.76
   * - hd xor2_1
     - ss
     - B negative
     - 151.5, 1202.4
     - none
     - 2
     - 0.79
   * - hd xor2_1
     - ff
     - A negative
     - 1075.4
     - none
     - 2
     - 0.75
   * - hd xor2_1
     - ff
     - B negative
     - 466.5, 1075.4
     - none
     - 2
     - 0.66
   * - hd xor2_1
     - ff
     - B positive
     - 1075.4
     - none
     - 2
     - 0.47

The other xor2_1 groups added no point, and their worst midpoint on the kit's grid took 0.41 to 0.69 of the bound. The study of the full build of the repair ran 6,074, 7,157 and 7,540 runs at tt, ss and ff in 72, 99 and 92 ngspice processes, for 1,869, 2,322 and 2,262 core-seconds (6,453 in all). On this grid the CI sample plans 1,522, 1,672 and 1,652 runs at tt, ss and ff in 24 ngspice processes each, and 24 runs in six processes for the pin capacitances, the budget that the full build printed for the same grid.

Pin capacitance
---------------

Each input's rise and fall capacitance is the charge that a 200 ps ramp of the pin draws, over the swing, with the output unloaded, taken in every state in which the pin switches the output and the largest kept (the capacitance deck of the driver stage). The Liberty ``capacitance`` is the mean of the two. At hdll nand2_8 pin A at tt, with B high, charge over swing gives 20.395 fF rising and 20.392 fF falling. A second simulation of another kind, a 1 ps step up and later down through 10 kohm into the pin, timed from 10% to 90% of the swing (C = t / (R ln 9)), gives 20.027 fF rising and 23.082 fF falling (``tests/test_char.py``, bound 15%). A time to half supply counts only the charge that has moved by then, and gives 20.1 fF rising and 15.8 fF falling. Because the written figure counts the charge of the whole swing, OpenSTA times a falling edge into nand2_8 pins too slow. A one-stage timed path of hdll nand2_8 at tt into nand2_8 pins therefore misses the specification's 10% for whole timed paths, and the timed-path check is not built yet.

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

OpenSTA takes the slew at X of xor2_1 from both A to X groups, even where B is held by a constant. Its max analysis of a timed path through hd xor2_1 at ss with B held low therefore misses the specification's 10% for whole timed paths, and the timed-path check is not built yet.

A library's name, corner or pins that differ from the kit's, an arc list that is empty, and a value that is not finite are errors.

Kit median per cell
-------------------

The sign-off's ``reference`` figure is one median over a corner's library, in which one cell can hide. ``parload median`` reads ``models/reference.CORNER.csv`` of the sign-off's out folder and takes, for every cell and corner, the median of ``100 |own - kit| / |kit|`` over its delay and slew entries, with the worst entry. It takes the library median from the same rows and fails when it differs from the sign-off's ``kit_median_error_CORNER_extracted_pct`` by more than the rounding of the csv allows, so that the definition stays the sign-off's. A cell whose median exceeds 10% at a corner must be left out of that corner's library in every configuration: the check fails until ``signoff/pending`` lists it as ``parload:liberty:CELL/CORNER/present`` with its measured error, and fails again when a listed cell is present. A corner at which every cell is left out loses its ``lib`` in the configuration, and its cells are listed as ``plan:0.3:left_out:CELL/CORNER``; the check reads no csv for a corner without lib and fails when the sign-off judged one. The char stage reads the same rows, of both ``parload`` and ``parload_full``, and writes no library for what they list. CI runs the check after the sign-off.

The sign-off compares the kit's tables, interpolated, at every index point of the written tables, so an added point also compares the kit's own interpolation error. The char stage therefore prints, for every cell and corner it characterises, left out or not, a second median at the kit's own index points alone (``kit_points`` in ``build/char/summary.json``), which keeps the figure of a left-out cell measured in every build.

Medians against the kit from the all-cells sign-off, a ``signoff run`` of a scratch configuration that holds the four cells at all three corners, on libraries built on the committed grid (the run that decided what is left out), with the char stage's median at the kit's own index points from the full build of the repair beside them. Both runs were made in the kit's ngspice mode.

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
     - 3.88%
     - 3.81%
     - 2651% (A to Y cell_fall, index 7 0)
     - yes
   * - hdll xor2_1
     - tt
     - 784
     - 19.39%
     - 19.39%
     - 34.6% (B to X ``(A)`` cell_fall, index 6 0)
     - left out
   * - hd xor2_1
     - tt
     - 840
     - 18.25%
     - 18.69%
     - 36.6% (B to X cell_fall, index 7 0)
     - left out
   * - hdll nand2_8
     - ss
     - 676
     - 8.39%
     - 8.45%
     - 25.7% (A to Y fall_transition, index 0 0)
     - yes
   * - hd nand2_8
     - ss
     - 720
     - 11.59%
     - 12.20%
     - 27.8% (A to Y cell_fall, index 9 0)
     - left out
   * - hdll xor2_1
     - ss
     - 896
     - 11.07%
     - 11.58%
     - 38.0% (B to X ``(A)`` rise_transition, index 1 0)
     - left out
   * - hd xor2_1
     - ss
     - 840
     - 9.69%
     - 9.56%
     - 27.4% (A to X rise_transition, index 1 0)
     - yes
   * - hdll nand2_8
     - ff
     - 800
     - 5.83%
     - 5.36%
     - 2574% (B to Y cell_fall, index 7 4)
     - yes
   * - hd nand2_8
     - ff
     - 720
     - 14.94%
     - 15.04%
     - 4429% (A to Y cell_fall, index 6 1)
     - left out
   * - hdll xor2_1
     - ff
     - 840
     - 32.58%
     - 33.19%
     - 17869% (B to X ``(A)`` cell_fall, index 7 2)
     - left out
   * - hd xor2_1
     - ff
     - 896
     - 33.17%
     - 34.30%
     - 4718% (B to X cell_fall, index 7 1)
     - left out

The worst entries of nand2_8 at tt and ff, and those of xor2_1 at ff, are cell_fall entries at slow input slews where the kit's value is within 3.3 ps of zero or below it (1.35 ps against the written table's 37.0 ps for hd nand2_8 at tt, -0.47 ps against 83.9 ps for hdll xor2_1 at ff), so a difference of tens of ps is a large share. At ss the worst entries are of ordinary size, 31.1 ps against the kit's 41.9 ps (hdll nand2_8), 716 ps against 992 ps (hd nand2_8), and 349 ps against 253 ps and 214 ps against 168 ps in the rise_transition of hdll and hd xor2_1.

The library medians of that run were 11.97% at tt, 10.15% at ss and 19.94% at ff. In CI, with the cells left out, each corner's library holds what the table writes, namely both nand2_8 cells at tt, hdll nand2_8 and hd xor2_1 at ss, and hdll nand2_8 at ff. hdll xor2_1 is left out at ss for two reasons. Its median of 11.07% misses the bound, and its EM driver does not settle between edges at 1000 MT/s, so its ``max_capacitance`` does not cover that rate (Load limits, section Edges closer than the output's settling). In the sign-off of the repair's work tree, on these libraries, ``reference`` passed at all three corners with library medians of 3.965%, 9.117% and 5.826%. Every cell left out stands on ``signoff/pending`` under the sign-off's key, because no corner is left without a library. ``parload median`` lists them with the char stage's own median in ``build/char/kit_median.md``.

The cause of nand2_8's misses was measured by the cause study of the repair (section xor2_1 against the kit) over the kit's whole 7 by 7 index. It ran the RC extraction of both cells on ``libs.tech/combined``, the same extraction on the models of ``libs.tech/ngspice`` (``.lib`` of the corner's section), and the C-only extraction on ``libs.tech/combined``. Median error against the kit over all four tables (392 entries a cell and set-up), with the median of ours over the kit's:

.. list-table::
   :header-rows: 1
   :widths: 16 8 25 25 26

   * - Cell
     - Corner
     - RC, libs.tech/combined
     - RC, libs.tech/ngspice
     - C-only, libs.tech/combined
   * - hdll nand2_8
     - tt
     - 4.17% (0.997)
     - 6.52% (0.937)
     - 16.50% (0.838)
   * - hd nand2_8
     - tt
     - 3.81% (1.021)
     - 4.76% (0.956)
     - 13.64% (0.868)
   * - hdll nand2_8
     - ss
     - 8.45% (0.915)
     - 4.46% (0.968)
     - 16.56% (0.834)
   * - hd nand2_8
     - ss
     - 12.20% (0.878)
     - 3.71% (0.978)
     - 23.62% (0.764)
   * - hdll nand2_8
     - ff
     - 5.36% (1.048)
     - 7.83% (0.924)
     - 12.26% (0.880)
   * - hd nand2_8
     - ff
     - 15.04% (1.139)
     - 5.96% (0.942)
     - 8.86% (0.962)

On ``libs.tech/ngspice`` both cells are within the bound at every corner, with median ratios 2 to 8% below the kit's. On ``libs.tech/combined`` the ratios lie 8 to 12% below the kit's at ss and 5 to 14% above it at ff, so the kit's tables lie nearer the ``libs.tech/ngspice`` models at ss in both libraries and at ff in hd, and nearer ``libs.tech/combined`` at tt and for hdll at ff. The C-only extraction makes both cells faster still and takes them further from the kit at every corner but hd at ff (8.86%). The kit's CDL set-up reads 2.0 to 3.1 times the kit's tables, which no model difference explains, and is not tabulated because the translation of its eight-finger devices from the CDL was not examined. The buffer-shaped input could not be compared on nand2_8 at most points, because buf_1 reached none of the targets at tt and ff and only some at ss. The sign-off simulates ``libs.tech/combined``, and its ``arcs`` check holds the tables to its own runs, so the tables stay on those models and hd nand2_8 stays left out at ss and ff.

In the kit's ngspice mode the ``arcs`` check passes every item, 318 of 318 in the all-cells sign-off, where every cell is written at every corner, and 106 of 106 in the sign-off of the repair's work tree. Builds made before the mode had items of hdll nand2_8 at ff and of hdll xor2_1 at ss that the sign-off read 5 to 14% slower than the tables. They stood on ``signoff/pending`` as tool rows, on the ground that the sign-off's decks, run again, agreed with the tables. Those reruns lacked the kit's init, which the sign-off's logs show it uses (Design review, case 107). With the tables made in the kit's mode the items pass, and the tool rows and their stand-in tests are removed.

xor2_1 against the kit
----------------------

In the all-cells sign-off hd xor2_1 is within the bound at ss alone, and hdll xor2_1 at no corner, though it misses by little at ss (11.07%). At tt and ff every one of the four tables of both cells reads slower than the kit's. The cause study, ``parload cause`` (``parload.char.cause``), measures the candidates one run at a time on the kit's own 7 by 7 index and writes its figures to ``build/cause/report.json``. Every figure below is from the cause study of the repair, one call for both xor2_1 and both nand2_8 cells at the three corners in the kit's ngspice mode. It ran 1,009, 4,997 and 4,931 runs at tt, ss and ff (409, 1,555 and 1,300 core-seconds) and took 15 min 35 s on eight cores shared with other work.

Netlists and models
~~~~~~~~~~~~~~~~~~~

The same tables were run on four set-ups: the RC extraction with ``libs.tech/combined`` (the product), the C-only extraction of the same layout (``signoff extract`` of a configuration under ``build/cause`` with ``parasitics = "c"``), the kit's CDL with its transistors as ngspice devices (widths, lengths and multipliers kept, the CDL's stress and area entries dropped as the extraction gives none), and the RC extraction on the ``libs.tech/ngspice`` models. The CDL has no drain or source areas, so its run also leaves out the junction capacitance. Median error against the kit over all four tables at the kit's index points (784 entries a cell and set-up), with the median of ours over the kit's:

.. list-table::
   :header-rows: 1
   :widths: 14 8 19 19 19 21

   * - Cell
     - Corner
     - RC, combined
     - C-only
     - CDL
     - RC, libs.tech/ngspice
   * - hdll xor2_1
     - tt
     - 19.39% (1.194)
     - 9.50% (1.095)
     - 12.89% (0.871)
     - 6.50% (1.065)
   * - hd xor2_1
     - tt
     - 18.69% (1.187)
     - 9.18% (1.092)
     - 10.58% (0.897)
     - 6.87% (1.069)
   * - hdll xor2_1
     - ss
     - 11.58% (1.078)
     - 14.50% (1.036)
     - 20.44% (0.800)
     - 11.24% (1.112)
   * - hd xor2_1
     - ss
     - 9.56% (1.012)
     - 9.70% (0.977)
     - 20.45% (0.795)
     - 12.92% (1.129)
   * - hdll xor2_1
     - ff
     - 33.19% (1.328)
     - 18.57% (1.185)
     - 12.96% (0.976)
     - 5.04% (1.048)
   * - hd xor2_1
     - ff
     - 34.30% (1.338)
     - 21.25% (1.210)
     - 14.09% (0.993)
     - 5.00% (1.048)

Dropping the wiring resistance lowers the median ratio by 8% at tt, 3 to 4% at ss and 10 to 11% at ff. Dropping the wiring and junction capacitance as well lowers it by another 18 to 23%, past the kit's at every corner, at ff by under 3% (0.976 and 0.993). The ``libs.tech/ngspice`` models bring the falling tables within 3.3% of the kit in both libraries at every corner, and leave the rising tables 9 to 31% slower. No single set-up comes within the bound at all three corners, and the one that the sign-off simulates is the RC extraction on ``libs.tech/combined``, so the tables stay on it.

Device sizes
~~~~~~~~~~~~

``parload.devices`` compares the transistors of the extracted layout with the kit's CDL. It joins the pieces of each extracted net that resistors connect, names a net by its port where it holds one, maps the internal nets by the devices on them, and sums parallel fingers. A device whose total width or length differs by more than 0.5%, or that stands on one side only, is named with both sizes. Both xor2_1 cells have ten transistors, and every width and length agrees with the CDL: nfets 0.65 by 0.15 um, pfets (pfet_01v8_hvt) 1.00 by 0.15 um in hd and 1.00 by 0.18 um in hdll. The cause study of the repair compared both nand2_8 cells as well and found no difference. Each has four CDL transistors, each extracted as eight fingers, whose sums equal the CDL's (nfets 5.20 um wide, pfets 8.00 um wide, at the same lengths as xor2_1).

Internal nodes at the slowest slew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slowest kit slew and the smallest load, the output transition that lies furthest above the kit's is the rising one of A to X with B low (positive_unate) in both cells at every corner, 1.20 to 1.37 times the kit's. One run at that point (``decks/char/nodes.sp``, a maximum step of a 2,000th of the ramp) records one piece of each internal net on a gate. Crossings of 20, 50 and 80% of the supply at tt, in ps from the input's 50% point:

.. list-table::
   :header-rows: 1
   :widths: 16 36 16 16 16

   * - Cell
     - Node
     - 20%
     - 50%
     - 80%
   * - hdll xor2_1
     - A (input), rising
     - -562.5
     - 0
     - +562.5
   * - hdll xor2_1
     - inor (NOR of A and B), falling
     - +168.9
     - +107.8
     - +9.8
   * - hdll xor2_1
     - X, rising
     - +194.1
     - +232.5
     - +284.5
   * - hd xor2_1
     - A (input), rising
     - -750.0
     - 0
     - +750.0
   * - hd xor2_1
     - a_35_297 (NOR of A and B), falling
     - +168.9
     - +94.9
     - -23.1
   * - hd xor2_1
     - X, rising
     - +175.3
     - +213.2
     - +258.1

The other internal nets stay within 0.32 V of their rail (the stack nodes of the output stage) or float once their stack is cut (the pfet node between A and B of the NOR settles between 0.5 and 0.9 V). On this arc X is pulled up through the output stage that the NOR node drives, and X passes 20% of the supply within 40 ps of the NOR node's own 20% crossing at tt and ff, and 146 ps (hd) and 165 ps (hdll) after it at ss. The output's 20-80% time is 90.4 ps (hdll) and 82.8 ps (hd) at tt, the table's 120.6 and 82.9 ps after the derate. The nodes show where the output's edge comes from, and no set-up that would move it toward the kit's, so they take no part in the finding below.

The issue that opened this study quoted hd xor2_1 at 3.4 times the kit's output transition at the slowest slew with the other input high (0.168 ns against 0.049 ns). The kit writes hd xor2_1 as two groups of each input without ``when``, and 0.049 ns is the kit's entry of the positive group (the other input low), while 0.168 ns is the negative group's state. Taken group by group, the char stage's entries at that point are 168.4 ps against the kit's 160.2 ps (negative group) and 54.8 ps against 49.2 ps (positive group), and the cell's median is 18.7%, not the 25.9% quoted.

Input waveform
~~~~~~~~~~~~~~

``parload.char.shaped`` drives the related pin through the same library's buf_1 (its RC extraction), whose input is a 10 ps ramp and whose output carries an added capacitor (``decks/char/shaped.sp``). For each input transition the capacitor is found by bisection inside one ngspice process, at most 30 halvings up to 1 pF, until the related pin's own transition, measured by the header's thresholds and derate, lies within 0.5% of the target at the middle load. Every load of the row is then run with that capacitor, and a point whose input lies more than 1% from its target is an error. The straight ramp at the same transition and load comes from the char stage's own runs. The points are the kit's slowest and middle input transitions (1.5 ns and 122 ps at tt and ff, 5 ns and 224 ps at ss) at all seven kit loads, both edges and every state, and each entry takes the slowest state as the tables do. Median error against the kit over the points compared, straight ramp / shaped, in percent, with the range over the four tables of the median change of the shaped entry over the straight one:

.. list-table::
   :header-rows: 1
   :widths: 14 7 15 15 15 15 19

   * - Cell
     - Corner
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - Shaped over straight (%)
   * - hdll xor2_1
     - tt
     - 19.8 / 21.8
     - 14.5 / 17.6
     - 22.3 / 23.0
     - 9.4 / 12.9
     - +0.5 to +0.9
   * - hd xor2_1
     - tt
     - 19.6 / 21.3
     - 12.7 / 14.4
     - 25.0 / 24.9
     - 12.5 / 12.8
     - 0.0 to +1.8
   * - hdll xor2_1
     - ss
     - 12.8 / 18.6
     - 6.0 / 11.6
     - 26.4 / 34.7
     - 3.2 / 4.5
     - +0.1 to +4.8
   * - hd xor2_1
     - ss
     - 11.4 / 15.9
     - 5.5 / 5.4
     - 17.6 / 23.7
     - 2.7 / 5.4
     - +0.1 to +5.6
   * - hdll xor2_1
     - ff
     - 35.8 / 39.4
     - 22.1 / 24.4
     - 34.3 / 36.3
     - 15.1 / 16.9
     - +0.2 to +2.0
   * - hd xor2_1
     - ff
     - 35.9 / 38.2
     - 17.5 / 18.7
     - 38.2 / 40.8
     - 13.3 / 13.5
     - 0.0 to +1.6

The shaped input leaves every table where it is or makes it slower, and moves 22 of the 24 medians further from the kit. Measured from its 50% point in units of its own 20-80% time, it runs near a straight line from 20% to 70% of the swing and has a long tail, its 98% point lying 1.2 to 1.8 units out where a straight ramp's lies 0.8. The added capacitor at the slowest transition is 65 to 535 fF. At the middle transition buf_1 could not drive every rising input. At nine rows (three of hdll at tt, the four of hdll at ss, one of hdll at ff and one of hd at ss) its fastest output with no added load, 124 to 394 ps, is slower than the target. At the other rows the input's transition, with one capacitor, moves by more than 1% across the row's output loads (from 124.4 ps at 0.5 fF to 119.7 ps at 49 fF for hdll B to X with A high at tt), so that no one capacitor holds the whole row. Those 17 arc rows of 96 are left out of the comparison and listed with their reasons in the report, and the table gives the medians over the points compared (42 to 56 of 56 a table). A test holds the step: halving it moves a shaped point by under 0.5% (``tests/test_shaped.py``).

Finding
~~~~~~~

No candidate brings xor2_1 within the bound at all three corners. The C-only extraction moves the tables toward the kit's by about 8% at tt (19.4 and 18.7% become 9.5 and 9.2%, within the bound) and by 10 to 11% at ff (to 18.6 and 21.3%). At ss it takes hdll further from the kit (11.6% becomes 14.5%) and leaves hd where it is (9.6 and 9.7%). The kit's CDL moves them past the kit's by 10 to 13% at tt (12.9 and 10.6%) and by 20% at ss (20.4 and 20.5%), and nearest it at ff (13.0 and 14.1%), within the bound at no corner. The ``libs.tech/ngspice`` models bring the falling tables within 3.3% of the kit at every corner but not the rising ones, so both cells come within the bound at tt (6.5 and 6.9%) and ff (5.0% each) and neither at ss (11.2 and 12.9%). The layout's device sizes equal the CDL's, and a buffer-shaped input moves the tables away from the kit's. The kit's tables therefore agree with no one netlist and model set at all three corners. Which netlist and models the kit was characterised with is not stated in the kit, and the sign-off simulates the RC extraction on ``libs.tech/combined``, so the method stays on it with a straight ramp and no ``[models] waveform`` is declared. xor2_1 stays left out at tt and ff, and hdll xor2_1 at ss as well, with the measured errors on ``signoff/pending``.

Builds and cost
---------------

``parload run --sample`` characterises the CI sample on the committed grid, and ``parload run`` runs the study first and rewrites ``config/char_grid.toml``. Both print the planned runs of each corner before simulating and the count after, write ``build/char/summary.json`` with the count of every table process, and print each left-out cell. A run is one transient, and each table process adds its calibration run. ``scripts/benchmark.py --stage char [--sample]`` runs the stage in a fresh build folder and prints processes, runs and core-seconds per corner and per table.

In ``.ci/run`` on a fresh clone of commit 9281354, on two cores, every ngspice run in the kit's mode, the char stage of the CI sample ran 1,546, 1,712 and 1,676 runs (1,528, 1,694 and 1,658 transients and the capacitance runs) in 30, 34 and 30 ngspice processes, for 355.3, 360.7 and 340.7 core-seconds at tt, ss and ff. The sample build (wire model, driver tables, char and limits stages) took 2,057 s, the tests 479 s and the sign-off 394 s, and the whole run 48 min 50 s. The sign-off ended in SIGNOFF OPEN: ``liberty`` passed 27 of 34 items, the other seven being the cells left out, which stand on ``signoff/pending``, ``arcs`` passed 106 of 106, and ``reference`` passed at all three corners with library medians of 3.965% at tt, 9.117% at ss and 5.826% at ff. A CI run of commit 60a3755 on the same machine, without the kit's init and beside a full build on the other six cores, counted the same runs for more core-seconds (char 509.8, 620.6 and 553.7), so the mode does not make a run dearer. The earlier CI run of commit 0ccd93d took 1,290 s for its sample build, which then had no limits stage, and 29 min 42 s in all.

``parload cause`` runs the cause study of xor2_1 (or of the cells given with ``--cell``) at every corner, and neither build runs it.

``parload samples`` copies the built Liberty of hdll nand2_8 at tt and of hd xor2_1 at ss to ``samples/lib/``, which the sign-off's ``rebuilt`` check compares with every fresh build.
