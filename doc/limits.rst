Load limits
===========

The limits stage (``parload.limits``) states, for each output pin of a characterised cell at each corner, the largest lumped load the pin may drive before its output transition or the electromigration (EM) limits of the wiring it drives set the limit. Three figures come out of it: the slew-limited load, the EM-limited load of each routing path at each toggle rate, and ``max_capacitance``, which is written on the output pin of every Liberty file the project writes. A fourth, the toggle limit, is reported beside them and never enters ``max_capacitance``. The stage runs for nand2_8 and xor2_1 of sky130_fd_sc_hdll and sky130_fd_sc_hd at tt, ss and ff, in the CI sample and in the full build alike, after the char stage and before the Liberty is written.

Every limit is taken on a lumped load, so no neighbour case applies to it. The wire length tables, which do depend on the neighbour case, are not built yet and stand on ``signoff/pending``.

Slew-limited load
-----------------

The slew-limited load is the largest lumped load at which the output transition, at the largest input transition of the group's grid and in the slowest side state, equals the pin's ``max_transition``. ``max_transition`` is the kit pin's value, else the header's ``default_max_transition``, as the char stage reads it. The transition is measured by the char stage's own thresholds and derate, so that it is the figure the NLDM tables hold.

Every timing group of the pin and every side state of the group is a candidate for each output edge. The search (``parload.limits.slew``) starts each candidate from the load at which its own transition table reaches ``max_transition`` at the largest slew, extrapolated linearly past the last load where it lies there. The first bracket runs from that estimate divided by 1.2 to the estimate times 1.1, off-centre so that the found load is not the table's own inverse. Both ends are run first, and a side that does not hold moves out by a factor of 2, at most six times. A geometric bisection then runs until the bracket is within 0.5% of its low end, for at most 24 rounds (``load_tolerance`` and ``max_bisections`` in ``config/limits.toml``); the low end is reported. One ngspice process per round runs every unfinished candidate as a copy of the RC-extracted cell with its own load (``decks/limits/slew.sp``). The least load over the candidates of an edge is that edge's limit, and the edge with the smaller load binds. A whole search is cached under ``build/limits/CORNER/CELL/``.

The NLDM tables of the same cell are the second computation. The larger of the rise and fall transitions of every timing group of the pin, interpolated at the largest slew and the found load, must lie within 5% of ``max_transition`` (``tests/test_limits_stage.py``, every sample pin and corner). A found load past the last load point of a table has nothing to be checked against, so the full build adds a load point 10% past the slew-limited load, rounded to three digits, to every group of that cell and corner, writes it to ``config/limits_grid.toml`` and runs the char and limits stages once more. The CI sample characterises the committed points and fails where a slew-limited load lies past them. The midpoint study does not judge the interval that such a point adds.

EM paths and their limits
-------------------------

The current that the EM limits bound is the one through the output pin's via stack into a minimum-width wire of the layer, which is the current into the load at the driver node. li1, on which the output pins are drawn, has no current entry in the kit's technology LEF, so the cell's own li1 lies outside the check. Each path is a stack of cuts and a wire, the least limit along it binds, and a path meets its limits when no element's share exceeds 1.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Path
     - Elements
   * - met1
     - one mcon and the met1 wire
   * - met2
     - one mcon, one via and the met2 wire
   * - met3
     - one mcon, one via, one via2 and the met3 wire

A larger cut count can be stated per path in ``config/limits.toml``; a cut's limit is then its entry times the count. The limits are read by ``parload.limits.rules`` through the project's LEF reader from the sky130_fd_sc_hd nom technology LEF (``sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``), for both libraries, and every report cites the file and line of each entry. A missing file, a missing entry on a layer and a garbled current-density line each fail, naming the file, the layer and the entry. The LEF comments each entry as stated at Tj = 90 C and gives the cut entries in mA per via, which is how they are read. The wire entries are per um of width and are multiplied by the layer's minimum width from the same LEF.

.. list-table::
   :header-rows: 1
   :widths: 12 28 12 28 20

   * - Element
     - Entry
     - Limit (mA)
     - Basis
     - Cited
   * - mcon
     - DCCURRENTDENSITY AVERAGE
     - 0.36
     - per cut
     - line 96
   * - via
     - DCCURRENTDENSITY AVERAGE
     - 0.29
     - per cut
     - line 141
   * - via2
     - DCCURRENTDENSITY AVERAGE
     - 0.48
     - per cut
     - line 185
   * - met1
     - DCCURRENTDENSITY AVERAGE
     - 0.392
     - 2.8 mA/um times 0.14 um
     - lines 123 and 107
   * - met1
     - ACCURRENTDENSITY RMS
     - 0.854
     - 6.1 mA/um times 0.14 um
     - lines 124 and 107
   * - met2
     - DCCURRENTDENSITY AVERAGE
     - 0.392
     - 2.8 mA/um times 0.14 um
     - lines 165 and 151
   * - met2
     - ACCURRENTDENSITY RMS
     - 0.854
     - 6.1 mA/um times 0.14 um
     - lines 166 and 151
   * - met3
     - DCCURRENTDENSITY AVERAGE
     - 2.04
     - 6.8 mA/um times 0.3 um
     - lines 207 and 195
   * - met3
     - ACCURRENTDENSITY RMS
     - 4.47
     - 14.9 mA/um times 0.3 um
     - lines 208 and 195

The average current is checked against the average entries and the RMS current against the RMS entries. The average entry is a limit on unidirectional current, and it is applied to the mean magnitude of the bidirectional signal current with no recovery credit, which is the conservative reading. The cuts have no RMS entry.

EM-limited load
---------------

A toggle rate counts transitions per second, so a rate f has a period of 2/f with one rising and one falling edge. The stated rates are 50, 200 and 1000 MT/s (``rates_mt_s`` in ``config/limits.toml``).

The EM driver of a pin is the related pin and side state whose two edges carry the largest sum of peak currents at the smallest kit slew into the largest kit load, from the driver stage's side-state picks (``parload.driver.stage.em_pair``). One pin toggling in one state makes both output edges, so both edges' driver tables are taken from that pair at the smallest slew, with the cell's output capacitance measured in both final states. A toggle run (``parload.limits.em``, ``decks/limits/toggle.sp``) drives the lumped load in the MNA solver with the tables taking over in turn at every input edge. It starts with four periods and doubles them until the average and RMS currents of the last period move by less than 0.5% from the period before, and its extremes by less than 0.5% of the supply, for at most 40 periods. The peak is left out of that test because it falls between time points that differ from period to period in ngspice. The average (mean magnitude), RMS and peak of the current into the load, and the output's extremes and total variation, are read over the last period. The current counts whether or not the output completes its swing.

Into a lumped load the current is C dV/dt, so its mean magnitude over a period is C f times half the output's total voltage variation. A fast input edge couples into the output, which overshoots each rail and carries that charge both ways, so the average lies above C V f. Measured on hdll nand2_8 at tt with its EM driver (``tests/test_limits_em.py``), 200 fF overshoots to -50 mV and 1.847 V at 50 MT/s and reads 18.98 uA, 5.4% above C V f and 0.003% from the total-variation figure. At 1000 MT/s it reads 375.4 uA, 4.3% above C V f.

The EM-limited load of a path at a rate is the least load at which the path breaks a limit, searched up to the slew-limited load and no further. The search (``parload.limits.search``) first runs five loads from the slew-limited load down by powers of two, shared by the three paths. Where one breaks a limit, the first breaking load and the load below it are bisected geometrically to 0.5%, and the last load found to meet every limit is reported with the element that the breaking load broke. Where the smallest scanned load already breaks a limit, the load is halved until one meets them. A path that meets every limit at every scanned load is reported as not EM-limited below the slew limit, with its largest average and RMS shares over the scan. The scan assumes that no limit is broken between two scanned loads that both meet it. The currents rise with the load and level off once the swing no longer completes (on hdll nand2_8 at ss and 1000 MT/s the average rises from 0.092 to 0.247 mA over 55 to 885 fF), and the RMS current falls by under 1% past its largest value there.

The toggle limit at a rate is the load past which the output no longer reaches within 10% of each rail (``toggle_rail_share``). It is searched over the same scanned loads and then up to 32 times the slew-limited load, and bisected to 0.5%. It is reported beside the other limits and never enters ``max_capacitance``. It is the toggle limit of the EM driver at the smallest slew, the strongest edge the pin makes; a slower arc or input stops swinging at a smaller load. A limit that the doublings do not reach is reported as lying above the largest load tried. On hdll nand2_8 at tt it is about 388 fF at 1000 MT/s, where the output swings from 0.07 to 1.62 V.

Edges closer than the output's settling
---------------------------------------

At 1000 MT/s edges come 1 ns apart, and a heavily loaded output has not settled when the next edge starts. A driver table holds the output at each voltage, so its time dependence is that of the cell's internal nodes, which settle long before a heavily loaded output does. The solver's driver source therefore lets a table take over once the table before it has settled at every held voltage (every current within 0.5% of the table's peak of its final value, ``DriverTable.settle_s``), wherever the output stands; the output voltage is the table's other axis. A table that would take over earlier is refused. On hdll nand2_8 at tt the EM tables settle 136 ps (rise) and 260 ps (fall) after their ramps start. Two edges 1 ns apart into 832 fF, where the output stands 40% of the supply from the rail when the second edge starts, give the same average and RMS current in the solver as in ngspice of the full cell within 0.02%, and the peak within 4.4% (``tests/test_handover.py``).

max_capacitance
---------------

Liberty's ``max_capacitance`` holds for every route, so the value written is the least of the slew-limited load and the EM-limited loads of the met1, met2 and met3 paths at 1000 MT/s (``max_capacitance_rate_mt_s``), and the report states which one binds. A path that is not EM-limited below the slew limit does not take part, and a tie goes to the slew-limited load (``parload.limits.pick``). The value is written in the kit's capacitive_load_unit on the output pin of the cell's Liberty. The kit's own ``max_capacitance`` is read for comparison only; for every sample pin it equals the last load of the kit's index. The limits of a cell that is left out of a corner's library (its kit median misses 10%, Characterisation and the Liberty view) are reported all the same, and no Liberty carries them: in the CI sample that is xor2_1 at tt and ff, nand2_8 at ss and hd nand2_8 at ff.

Temperature
-----------

The LEF states its current limits at Tj = 90 C, so the EM figures of a corner above 90 C, ff (100 C) among the kit's, are marked as lying beyond that temperature, in its reports and in the ``comment`` of its Liberty, whose ``max_capacitance`` carries them. The limits are not derated for it, because the LEF states them at one temperature only. A corner outside -40 to 125 C is marked extrapolated in every file and report that carries it. ``parload.marking`` gives the marks, and the Liberty writer puts them in the library's ``comment`` attribute and the limits report at its head. -40 and 125 C are inside the range. Requesting such a corner is not built yet and stands on ``signoff/pending``.

Flow and progress
-----------------

``parload.flow`` runs the stages in order (wire, driver, char, limits) and then writes the Liberty with the limits, and it calls the benches' comparisons (``parload.benches``). No stage imports a bench, the flow or a stage above it (``tests/test_layering.py``). Where the limits stage finds a slew-limited load past the load points the grid holds, the flow of the full build writes ``config/limits_grid.toml`` from the stage's result and runs the char and limits stages once more; the char stage reads that file as it reads ``config/char_grid.toml``. The limits stage prints its budget by count before it starts (at most 25 slew rounds and 6 driver processes for each cell and corner) and a line for each cell and corner as its ngspice part and its EM search end, with the processes and runs done so far, and the driver and char stages print a line at each tenth of their budget of processes.

The benchmark of the CI sample (``scripts/benchmark.py --stage all --sample``, on this machine) counted 926 ngspice runs in 113 processes (205 core-seconds) and 628 solver runs (95 core-seconds) for the limits stage of the four cells at three corners. The slew searches take 7 to 10 rounds; hd xor2_1 costs the most (146 to 226 runs a corner), because the driver stage builds no tables of it and its picks and EM tables are taken here. With the driver tables (1,556 runs) and the char tables (4,905 runs), the sample's 7,387 ngspice runs exceed the plan's cap of 5,000, and the excess stands on ``signoff/pending``.

Reports and checks
------------------

The stage writes ``build/limits/CORNER/CELL.md`` and ``.json`` for each cell and corner (the limits, the binding one, the NLDM check, the EM driver, the LEF entries read, the marks and the runs) and ``build/limits/summary.json`` with the ngspice and solver counts of each cell and corner, which the benchmark reads.

The sign-off bench ``em`` of each sample cell (``parload.benches.em``) reruns the pin on the netlist and model header that the sign-off gives, at each corner, toggling at 1000 MT/s into the smaller of its EM-limited and slew-limited loads, which is its ``max_capacitance``. It prints the error of the solver's average, RMS and peak current against ngspice of the full cell over the last of as many periods as the solver needed, doubled until ngspice repeats a period, and the spec rows bound each within 10%. The average current of full swings is fixed by the charge and is checked by hand in ``tests/test_limits_em.py``. Past the toggle limit the swing does not complete and the average comes from the driver model alone, and every xor2_1 pin and nand2_8 at ss run there at their ``max_capacitance``, so the bench gates the average as well. The sign-off's fault ``greatest_load`` plants a ``max_capacitance`` that takes the greatest of the loads and runs ``tests/test_limits_pick.py``, which must fail.

The tests cover the path and element picks with unequal limits in both orders, the edge pick, a load just past and just inside an EM limit, a pin that is not EM-limited, the toggle limit, the average current against the hand figure once into a lumped load and once into a 1 mm met1 line, the handover, the LEF reader's failures and the temperature marks.

Into the 1 mm met1 line (205 fF) at 50 MT/s, the current into the line reads 19.25 uA. The sum over the line's capacitors of C f times half each node's total variation gives the same figure within 0.001%, while the line's total capacitance times half the far end's variation reads 2.7% low, past the 2% bound, because the line near the driver overshoots the rails further than its far end (the driver node swings from -0.170 to 1.968 V, the far end from -0.016 to 1.813 V). That case stays in the tests as a listed miss.

Figures
-------

The figures below come from the full build's limits stage run on this machine (``parload run --stage limits``, which read the char and driver tables from the build's cache and ran the load point extension of ``config/limits_grid.toml``), and the em bench errors from ``signoff sim signoff/parload.toml em_LIBRARY_CELL --corner CORNER`` on the same build. The rising edge binds the slew-limited load of every sample pin, always on the arc from B falling with A high; the EM driver is A with B high for nand2_8 and B with A low for xor2_1. "none" stands for a path that meets every limit up to the slew-limited load, with its largest average and RMS shares of the limits. The ff EM figures lie beyond the LEF's Tj of 90 C.

.. list-table::
   :header-rows: 1
   :widths: 14 6 14 26 26 14

   * - Cell, pin
     - Corner
     - Slew-limited rise / fall (fF)
     - EM-limited met1 / met2 / met3 at 1000 MT/s (fF)
     - max_capacitance (fF), binding; the kit's
     - Toggle limit at 50 / 200 / 1000 MT/s (fF)
   * - hdll nand2_8, Y
     - tt
     - 652.8 / 784.4
     - 190.4 (mcon) / 150.5 (via) / 150.5 (via)
     - 150.5, em met2; 635.8
     - 7838.8 / 1959.7 / 388.2
   * - hdll nand2_8, Y
     - ss
     - 884.7 / 1841.6
     - none (69% / 30%) / none (85% / 30%) / none (85% / 6%)
     - 884.7, slew; 706.1
     - 3124.3 / 774.8 / 147.3
   * - hdll nand2_8, Y
     - ff
     - 810.3 / 839.2
     - 174.1 (mcon) / 138.3 (via) / 138.3 (via) (beyond Tj)
     - 138.3, em met2; 832.2
     - 10244.0 / 2561.0 / 511.4
   * - hd nand2_8, Y
     - tt
     - 932.7 / 1063.7
     - 191.9 (mcon) / 152.0 (via) / 152.0 (via)
     - 152.0, em met2; 933.8
     - 8520.6 / 2124.4 / 418.5
   * - hd nand2_8, Y
     - ss
     - 1193.1 / 2499.1
     - none (68% / 30%) / none (85% / 30%) / none (85% / 6%)
     - 1193.1, slew; 933.1
     - 3128.2 / 773.6 / 145.5
   * - hd nand2_8, Y
     - ff
     - 1036.5 / 1141.6
     - 175.9 (mcon) / 140.1 (via) / 140.1 (via) (beyond Tj)
     - 140.1, em met2; 1279.0
     - 10022.7 / 2505.7 / 494.9
   * - hdll xor2_1, X
     - tt
     - 38.6 / 134.7
     - none (13% / 7%) / none (16% / 7%) / none (16% / 1%)
     - 38.6, slew; 49.4
     - 481.6 / 118.8 / 22.2
   * - hdll xor2_1, X
     - ss
     - 47.5 / 299.7
     - none (4% / 2%) / none (5% / 2%) / none (5% / 0%)
     - 47.5, slew; 54.4
     - 177.7 / 42.6 / 6.6
   * - hdll xor2_1, X
     - ff
     - 51.4 / 147.9
     - none (19% / 11%) / none (24% / 11%) / none (24% / 2%) (beyond Tj)
     - 51.4, slew; 70.7
     - 633.6 / 156.7 / 29.6
   * - hd xor2_1, X
     - tt
     - 58.6 / 183.2
     - none (15% / 8%) / none (18% / 8%) / none (18% / 2%)
     - 58.6, slew; 76.9
     - 535.1 / 132.3 / 24.9
   * - hd xor2_1, X
     - ss
     - 65.9 / 402.9
     - none (4% / 2%) / none (5% / 2%) / none (5% / 0%)
     - 65.9, slew; 77.1
     - 181.5 / 43.7 / 7.0
   * - hd xor2_1, X
     - ff
     - 75.7 / 200.5
     - none (22% / 11%) / none (27% / 11%) / none (27% / 2%) (beyond Tj)
     - 75.7, slew; 112.6
     - 693.1 / 171.9 / 32.8

At 50 MT/s no path of any sample pin is EM-limited below its slew limit. At 200 MT/s some paths of nand2_8 are EM-limited below the slew limit: the met2 and met3 paths at ff (hdll 731.1 fF, hd 732.9 fF) and those of hd nand2_8 at tt (795.0 fF), bound by the via, and the met1 path of hd nand2_8 at ff (912.7 fF, bound by the mcon). Each lies above the 1000 MT/s figure of its path. The xor2_1 pins take at most 27% of any average limit and 11% of any RMS limit at their slew-limited loads, so their ``max_capacitance`` is the slew-limited load at every corner. Every nand2_8 pin at tt and ff is bound by one via at 1000 MT/s, 6 to 7% below the plain hand figure of C = I / (V f) because the output overshoots the rails. At ss the supply of 1.44 V and the slow edges keep the average current of nand2_8 at 85% of the via's limit, so the slew-limited load binds there, and it lies past the kit's index (884.7 fF against 706.1 fF in hdll, 1193.1 fF against 933.1 fF in hd). The NLDM check read every slew-limited load within 1.01% of ``max_transition``.

The em bench read the solver's average current within 1.7% and its RMS current within 0.9% of ngspice at every sample pin and corner, and the peak within 5.0% except for hd xor2_1 at ss, where it reads +8.59% (RMS +0.75%). ngspice's own peak at that point moves from 55.9 to 58.1 uA when its largest step goes from 20 ps to 2 ps, so the peak is the least settled of the three figures.
