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

The EM-limited load of a path at a rate is the least load at which the path breaks a limit, searched up to the slew-limited load and no further. The search (``parload.limits.search``) first runs five loads from the slew-limited load down by powers of two, shared by the three paths. Where one breaks a limit, the first breaking load and the load below it are bisected geometrically to 0.5%, and the last load found to meet every limit is reported with the element that the breaking load broke. Where the smallest scanned load already breaks a limit, the load is halved until one meets them. A path that meets every limit at every scanned load is reported as not EM-limited below the slew limit, with its largest average and RMS shares over the scan. The scan assumes that no limit is broken between two scanned loads that both meet it. The currents rise with the load and level off once the swing no longer completes. In the full build of the repair, on hdll nand2_8 at ss and 1000 MT/s, the average rises from 0.082 to 0.213 mA over 48.5 to 775.6 fF, and the RMS current ends 2.1% below its largest value.

The toggle limit at a rate is the load past which the output no longer reaches within 10% of each rail (``toggle_rail_share``). It is searched over the same scanned loads and then up to 32 times the slew-limited load, and bisected to 0.5%. It is reported beside the other limits and never enters ``max_capacitance``. It is the toggle limit of the EM driver at the smallest slew, the strongest edge the pin makes; a slower arc or input stops swinging at a smaller load. A limit that the doublings do not reach is reported as lying above the largest load tried. On hdll nand2_8 at tt it is about 388 fF at 1000 MT/s, where the output swings from 0.07 to 1.62 V.

Edges closer than the output's settling
---------------------------------------

At 1000 MT/s edges come 1 ns apart, and a heavily loaded output has not settled when the next edge starts. A driver table holds the output at each voltage, so its time dependence is that of the cell's internal nodes, which settle long before a heavily loaded output does. The solver's driver source therefore lets a table take over once the table before it has settled at every held voltage (every current within 0.5% of the table's peak of its final value, ``DriverTable.settle_s``), wherever the output stands; the output voltage is the table's other axis. A table that would take over earlier is refused. On hdll nand2_8 at tt the EM tables settle 136 ps (rise) and 260 ps (fall) after their ramps start. Two edges 1 ns apart into 832 fF, where the output stands 40% of the supply from the rail when the second edge starts, give the same average and RMS current in the solver as in ngspice of the full cell within 0.02%, and the peak within 4.4% (``tests/test_handover.py``).

The tables must settle before the next edge as well. Where the slower table of the EM driver has not settled within the time between edges, the driver model does not hold at that rate and the solver refuses it. The stage then runs no EM search at that rate, reports every path there as not computed with the table's settling time, and takes ``max_capacitance`` from the highest stated rate at which the driver holds, which the report names and at which the em bench toggles. Such a value does not cover the stated rate of 1000 MT/s, so the Liberty writer refuses the cell at that corner unless ``signoff/pending`` leaves it out there. In the kit's ngspice mode this happens to hdll xor2_1 at ss: its EM driver (B falling with A low) settles 1,040 ps after its edge, past the 1,000 ps between edges at 1000 MT/s, so its limits are stated at 50 and 200 MT/s and it is left out at ss, where its kit median misses as well. The rate pick, the refusal just past a table's settling time and the writer's refusal are tested in ``tests/test_handover.py``, ``tests/test_limits_report.py`` and ``tests/test_flow.py``.

max_capacitance
---------------

Liberty's ``max_capacitance`` holds for every route, so the value written is the least of the slew-limited load and the EM-limited loads of the met1, met2 and met3 paths at 1000 MT/s (``max_capacitance_rate_mt_s``), and the report states which one binds. Where the EM driver does not hold at 1000 MT/s, the EM-limited loads are taken at the highest stated rate at which it holds (see Edges closer than the output's settling). A path that is not EM-limited below the slew limit does not take part, and a tie goes to the slew-limited load (``parload.limits.pick``). The value is written in the kit's capacitive_load_unit on the output pin of the cell's Liberty. The kit's own ``max_capacitance`` is read for comparison only; for every sample pin it equals the last load of the kit's index. The limits of a cell that is left out of a corner's library (its kit median misses 10%, Characterisation and the Liberty view) are reported all the same, and no Liberty carries them: in the CI sample that is xor2_1 of both libraries at tt, hdll xor2_1 at ss and ff, hd xor2_1 at ff, and hd nand2_8 at ss and ff.

Temperature
-----------

The LEF states its current limits at Tj = 90 C, so the EM figures of a corner above 90 C, ff (100 C) among the kit's, are marked as lying beyond that temperature, in its reports and in the ``comment`` of its Liberty, whose ``max_capacitance`` carries them. The limits are not derated for it, because the LEF states them at one temperature only. A corner outside -40 to 125 C is marked extrapolated in every file and report that carries it. ``parload.marking`` gives the marks, and the Liberty writer puts them in the library's ``comment`` attribute and the limits report at its head. -40 and 125 C are inside the range. Requesting such a corner is not built yet and stands on ``signoff/pending``.

Flow and progress
-----------------

``parload.flow`` runs the stages in order (wire, driver, char, limits) and then writes the Liberty with the limits, and it calls the benches' comparisons (``parload.benches``). No stage imports a bench, the flow or a stage above it (``tests/test_layering.py``). Where the limits stage finds a slew-limited load past the load points the grid holds, the flow of the full build writes ``config/limits_grid.toml`` from the stage's result and runs the char and limits stages once more; the char stage reads that file as it reads ``config/char_grid.toml``. Where the points still hold every load and only the slew-limited loads that the file records have moved, the full build rewrites the file and runs nothing again. The limits stage prints its budget by count before it starts (at most 25 slew rounds and 6 driver processes for each cell and corner) and a line for each cell and corner as its ngspice part and its EM search end, with the processes and runs done so far, and the driver and char stages print a line at each tenth of their budget of processes.

In the CI run of commit 9281354, every ngspice run in the kit's mode, the limits stage of the four sample cells at three corners ran 926 ngspice runs in 113 processes (323.9 core-seconds) and 615 solver runs (228.0 core-seconds), and the sample's driver, char and limits stages ran 7,412 ngspice runs in all (driver tables 1,552, char tables 4,934), past the plan's cap of 5,000, which stands on ``signoff/pending``. A benchmark of the CI sample (``scripts/benchmark.py --stage all --sample``, on this machine), made before the project's runs used the kit's ngspice mode and not repeated since, counted 926 ngspice runs in 113 processes (205 core-seconds) and 628 solver runs (95 core-seconds) for the limits stage of the four cells at three corners. The slew searches take 7 to 10 rounds; hd xor2_1 costs the most (146 to 226 runs a corner), because the driver stage builds no tables of it and its picks and EM tables are taken here. In that benchmark, with the driver tables (1,556 runs) and the char tables (4,905 runs), the sample ran 7,387 ngspice runs.

Reports and checks
------------------

The stage writes ``build/limits/CORNER/CELL.md`` and ``.json`` for each cell and corner (the limits, the binding one, the NLDM check, the EM driver, the LEF entries read, the marks and the runs) and ``build/limits/summary.json`` with the ngspice and solver counts of each cell and corner, which the benchmark reads.

The sign-off bench ``em`` of each sample cell (``parload.benches.em``) reruns the pin on the netlist and model header that the sign-off gives, at each corner, toggling into its ``max_capacitance`` at the rate from which that value was taken. That rate is 1000 MT/s except for hdll xor2_1 at ss, which toggles at 200 MT/s (see Edges closer than the output's settling). It prints the error of the solver's average, RMS and peak current against ngspice of the full cell over the last of as many periods as the solver needed, doubled until ngspice repeats a period, and the spec rows bound each within 10%. The average current of full swings is fixed by the charge and is checked by hand in ``tests/test_limits_em.py``. Past the toggle limit the swing does not complete and the average comes from the driver model alone, and every xor2_1 pin and nand2_8 at ss run there at their ``max_capacitance``, so the bench gates the average as well. The sign-off's fault ``greatest_load`` plants a ``max_capacitance`` that takes the greatest of the loads and runs ``tests/test_limits_pick.py``, which must fail.

The tests cover the path and element picks with unequal limits in both orders, the edge pick, a load just past and just inside an EM limit, a pin that is not EM-limited, the toggle limit, the average current against the hand figure once into a lumped load and once into a 1 mm met1 line, the handover, the LEF reader's failures and the temperature marks.

Into the 1 mm met1 line (205 fF) at 50 MT/s, the current into the line reads 19.25 uA. The sum over the line's capacitors of C f times half each node's total variation gives the same figure within 0.001%, while the line's total capacitance times half the far end's variation reads 2.7% low, past the 2% bound, because the line near the driver overshoots the rails further than its far end (the driver node swings from -0.170 to 1.968 V, the far end from -0.016 to 1.813 V). That case stays in the tests as a listed miss.

Figures
-------

The figures below come from the full build of the repair (``parload run`` on this machine, every ngspice run in the kit's ngspice mode). Its limits stage stopped partway (Design review, case 108) and was run again with ``parload run --stage limits``, which read the driver and char tables and the slew searches from the build's cache. The load points of ``config/limits_grid.toml`` stood, and the file now records that build's slew-limited loads. The em bench errors come from the sign-off of the repair's work tree (``signoff run signoff/parload.toml``), which read the same tables from the cache. The rising edge binds the slew-limited load of every sample pin. It does so on the arc from B falling with A high, except for hdll xor2_1 at ss, where the arc from A rising with B low binds and the one from B falling with A high gives the same load to four digits (41.95 fF). The EM driver is A with B high for nand2_8 and B with A low for xor2_1. "none" stands for a path that meets every limit up to the slew-limited load, with its largest average and RMS shares of the limits. The ff EM figures lie beyond the LEF's Tj of 90 C.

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
     - 775.6 / 1841.6
     - none (59% / 27%) / none (73% / 27%) / none (73% / 5%)
     - 775.6, slew; 706.1
     - 2738.9 / 677.4 / 127.4
   * - hdll nand2_8, Y
     - ff
     - 792.9 / 839.0
     - 174.1 (mcon) / 138.3 (via) / 138.3 (via) (beyond Tj)
     - 138.3, em met2; 832.2
     - 9916.4 / 2479.1 / 495.0
   * - hd nand2_8, Y
     - tt
     - 932.7 / 1063.7
     - 191.9 (mcon) / 152.0 (via) / 152.0 (via)
     - 152.0, em met2; 933.8
     - 8520.6 / 2124.4 / 418.5
   * - hd nand2_8, Y
     - ss
     - 1187.8 / 2499.1
     - none (68% / 30%) / none (84% / 30%) / none (84% / 6%)
     - 1187.8, slew; 933.1
     - 3114.2 / 770.2 / 144.9
   * - hd nand2_8, Y
     - ff
     - 1058.4 / 1141.6
     - 176.3 (mcon) / 140.4 (via) / 140.4 (via) (beyond Tj)
     - 140.4, em met2; 1279.0
     - 10234.6 / 2551.7 / 505.4
   * - hdll xor2_1, X
     - tt
     - 38.6 / 134.7
     - none (13% / 7%) / none (16% / 7%) / none (16% / 1%)
     - 38.6, slew; 49.4
     - 481.6 / 118.8 / 22.2
   * - hdll xor2_1, X
     - ss
     - 42.0 / 299.7
     - not computed; at 200 MT/s none (3% / 3%) / none (4% / 3%) / none (4% / 0%)
     - 42.0, slew at 200 MT/s; 54.4
     - 156.8 / 37.5 / not computed
   * - hdll xor2_1, X
     - ff
     - 49.8 / 147.3
     - none (18% / 10%) / none (23% / 10%) / none (23% / 2%) (beyond Tj)
     - 49.8, slew; 70.7
     - 612.2 / 151.8 / 28.6
   * - hd xor2_1, X
     - tt
     - 58.6 / 183.2
     - none (15% / 8%) / none (18% / 8%) / none (18% / 2%)
     - 58.6, slew; 76.9
     - 535.1 / 132.3 / 24.9
   * - hd xor2_1, X
     - ss
     - 65.6 / 402.9
     - none (4% / 2%) / none (5% / 2%) / none (5% / 0%)
     - 65.6, slew; 77.1
     - 180.5 / 43.5 / 6.9
   * - hd xor2_1, X
     - ff
     - 76.2 / 200.5
     - none (22% / 12%) / none (27% / 12%) / none (27% / 2%) (beyond Tj)
     - 76.2, slew; 112.6
     - 698.2 / 173.1 / 32.9

At 50 MT/s no path of any sample pin is EM-limited below its slew limit. At 200 MT/s some paths of nand2_8 are EM-limited below the slew limit: the met2 and met3 paths at ff (hdll 731.1 fF, hd 734.4 fF) and those of hd nand2_8 at tt (795.0 fF), bound by the via, and the met1 path of hd nand2_8 at ff (914.5 fF, bound by the mcon). Each lies above the 1000 MT/s figure of its path. At 1000 MT/s the xor2_1 pins take at most 27% of any average limit and 12% of any RMS limit at their slew-limited loads, and hdll xor2_1 at ss at most 4% and 3% at 200 MT/s, so their ``max_capacitance`` is the slew-limited load at every corner. Every nand2_8 pin at tt and ff is bound by one via at 1000 MT/s, 5.6 to 7.0% below the plain hand figure of C = I / (V f) because the output overshoots the rails. At ss the supply of 1.44 V and the slow edges keep the average current of nand2_8 at 73% (hdll) and 84% (hd) of the via's limit, so the slew-limited load binds there, and it lies past the kit's index (775.6 fF against 706.1 fF in hdll, 1187.8 fF against 933.1 fF in hd). The NLDM check read every slew-limited load within 1.01% of ``max_transition``.

In the sign-off of the repair's work tree the em bench read the solver's average and RMS currents within 1.1% of ngspice at every sample pin and corner, hdll xor2_1 at ss included (200 MT/s into 41.95 fF). The peak read within 5.4%, except for hd xor2_1 at ss, where it reads +5.77% (RMS +0.78%). The CI run of commit 60a3755, made without the kit's init, read +8.59% there (RMS +0.75%). Measured before the kit's ngspice mode and not repeated since, ngspice's own peak at that point moved from 55.9 to 58.1 uA when its largest step went from 20 ps to 2 ps, so the peak is the least settled of the three figures.
