Design review
=============

The first fifteen cases were found in the plan before design work began. Cases 16 to 19 come from a second reading of the plan and the specification, made without simulation. Cases 20 to 27 come from one reader who was given only the requirements, the plan and the wire model as built (``doc/wire_model.rst``), after the isolated line and the cross-validated split had changed the plan. Cases 28 to 37 come from a second such reader, given the requirements of met2, met3 and the release's proof, the plan and the manual of the three layers. Cases 38 to 47 come from a third, given the requirements of the solver, the plan and the manual of the solver and RC lines (``doc/solver.rst``). Cases 48 to 50 are findings D2, D4 and D5 of the plan's review of the driver and first Liberty issues. Cases 51 to 60 come from a fourth reader, given the requirements of the driver stage, the plan and its review, and the manual of the driver stage (``doc/driver.rst``). Cases 61 to 63 are findings D1, D3 and D4 of the plan's review of the driver and first Liberty issues, as the first Liberty issue meets them. Cases 64 to 73 come from a fifth reader, given the requirements of the first Liberty issue, the plan and the manual of the char stage and the Liberty view (``doc/liberty.rst``). Case 74 was found while reading a figure of that issue's tests. Cases 75 to 83 were found while building xor2_1 into both libraries and its cause study. Cases 84 to 87 are findings E1, E2, E3 and E5 of the plan's review of the limits and buffered-output issues, as the limits issue meets them, cases 88 to 95 were found while building the limits stage, and cases 96 to 105 come from a sixth reader, given the requirements of the limits issue, the plan and the manual of the limits stage (``doc/limits.rst``), case 106 was found in the CI run of the limits issue, case 107 is finding G1 of the plan's fourth review, found by running the sign-off's own decks in the mode its logs name, case 108 was found in the full build that followed its fix, cases 109 to 114 come from one fresh reader, given the requirements of case 108's fix and the plan, case 115 was found while regenerating the grid files, cases 116 to 122 were found while building the two-stage driver of the buffered-output issue (case 116 is the note below finding E5 with finding F2 of the plan's reviews, and row 87 holds E5 itself), cases 123 to 131 come from one fresh reader, given the requirements of the buffered-output issue and the plan, cases 132 and 133 were found in the full build and the CI run that followed, and case 134 comes from an issue that timed paths through the sample Liberty in OpenSTA. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so, and the part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Magic's met1 coupling depends on spacing alone (44 aF/um over S + 0.25 um), so Cw1 - Cw0 is zero for Cc and Fs(W) is 0/0; the fit stops on NaN.
     - high
     - A part whose width spread is under 1% of Cw0 at every spacing of a subregion is stored width-independent, and the model file says so.
     - ``tests/test_fit.py`` (equal Cw0 and Cw1), the met1 build and the sign-off row ``met1_holdout_worst``
   * - 2
     - The fault width_nm_for_um cannot fail while the solver and ngspice read the same deck.
     - high
     - A reference line that rcline does not build, 1000 um of minimum met1 from a hand calculation with C from the stored single-line extraction, 50 segments, driven through 1 kohm by a 20 ps ramp in ngspice.
     - ``tests/test_reference_line.py``, named by the sign-off fault ``width_nm_for_um`` (far-end delay 59.0 ps against 88.8 ps with the patch)
   * - 3
     - The small design cannot be mapped by ABC onto the six-cell set, which has no inverter.
     - high
     - dfflibmap, ``abc -g NAND,XOR`` and a techmap to the written cells.
     - not built yet (release 0.3)
   * - 4
     - hdll's slew_derate_from_library is 0.75 and hd's 1.0; raw 20-80% times let hdll xor2_1 reach 38% more load.
     - high
     - One conversion function, ``parload.units.library_transition``, and its inverse for input ramps.
     - ``tests/test_units.py`` (hdll 75 ps gives 100 ps and hd is unchanged, with each header's derate read from the kit's tt Liberty)
   * - 5
     - Vias from li1 have their own current limits, and on met3 one via binds long before the wire.
     - high
     - The EM path is the via stack plus the wire, and the least limit binds.
     - not built yet (release 0.3)
   * - 6
     - dfrtp_2 removal has no CLK to Q delay on its passing side, so a push-out bisection ends at a bracket end.
     - medium
     - Removal by a pass or fail result.
     - not built yet (release 0.3)
   * - 7
     - ebufn_2 disable into a settled output carries only leakage.
     - medium
     - Disable timed with Z pulled toward the other rail through 10 kohm.
     - not built yet (release 0.3)
   * - 8
     - The full build was about 50,000 runs, over its budget.
     - high
     - Slowest side state only, bisections stopped at 1 ps, budgets in runs.
     - not built yet (releases 0.2 and 0.3); the wire stage prints its Magic and ngspice run counts
   * - 9
     - The CI sample of the plan took 97 min on two cores.
     - high
     - A sample of at most 5,000 runs.
     - not built yet (release 0.3)
   * - 10
     - The first segment's current misses half a segment's capacitance and reads up to 25% low at N = 2.
     - high
     - The EM current is the current of a 0 V source at the driver node, with at least 8 segments.
     - ``tests/test_rcline.py`` (average current against 2CV over the window within 2%, and the first segment at 0.75 of it at N = 2)
   * - 11
     - A 50 um line moves a strong cell's delay too little for a 5% bound on delay to see a 21% capacitance error.
     - medium
     - xor2_1 drives a 1 mm line, and the delay difference is judged against the wire's share of the delay.
     - sign-off bench ``wire``, row ``met1_playback_delay_worst``; ``tests/test_playback.py``
   * - 12
     - An 8-point axis split four ways leaves 2 or 3 points a subregion.
     - low
     - 13 points per axis; order capped at points less two and recorded.
     - ``tests/test_fit.py`` (a two-point subregion fails, orders recorded)
   * - 13
     - The LEF's current limits hold at Tj = 90 C, below the ff corner's 100 C.
     - low
     - EM figures above 90 C are marked as beyond the data's temperature.
     - ``tests/test_marking.py`` (``test_beyond_tj``), ``tests/test_limits_report.py`` (the marks at the head of the report); the limits issue built it (case 101)
   * - 14
     - A Newton step at the driver node changes the matrix each iteration.
     - low
     - Bordering with a scalar Newton iteration on the driver.
     - ``tests/test_solver.py`` (a diode discharging a capacitor against its closed form in both modes, and the Newton limit)
   * - 15
     - A corner outside -40 to 125 C has no kit Liberty.
     - low
     - The header of the nearest kit corner of the same process, marked extrapolated.
     - not built yet (release 0.3)
   * - 16
     - EM limits taken from the slowest driver state understate the RMS current, so a fast input or side state may exceed the wire's RMS limit at the written max_capacitance.
     - high
     - Driver tables of the fastest arc and side state at the smallest input slew for EM, beside the slowest-state tables for slew. Fastest is the largest peak current into the largest kit load (case 54).
     - ``tests/test_driver_picks.py`` (fastest by peak current in both orders, the product plan), the em cases of the sign-off benches ``cellwire_*``
   * - 17
     - The five-line structures give no isolated line, and Cge alone is 46% low for one (Magic, minimum met1, 50 um: 4.249 fF isolated against 2.313 fF edge).
     - high
     - Single-line structures are extracted at every width and fitted as a fourth part, ciso, whose second-grid error counts in ``met1_holdout_worst``.
     - sign-off rows ``met1_isolated_holdout_worst`` and ``met1_holdout_worst``; ``tests/test_magic_hand.py`` (the isolated line against the tech file's coefficients)
   * - 18
     - One CLK pulse width lets a short low phase pass timing.
     - medium
     - min_pulse_width_high and min_pulse_width_low for CLK, and setup and hold for both D edges.
     - not built yet (release 0.3); rows ``plan:0.3:min_pulse_width`` and ``plan:0.3:constraints_both_edges``
   * - 19
     - When the held-out grid picks the split, its worst error passes by construction.
     - high
     - The split is chosen by leave-one-out cross-validation on the fit grid alone, frozen, and only then judged on the second grid.
     - ``tests/test_fit.py`` (the selection takes the fit grid only), sign-off rows ``met1_split_cv_worst`` and ``met1_holdout_worst``
   * - 20
     - Limits and wire length tables built on the isolated line allow about 2.4 times the length of a line between two neighbours at the met1 pitch (84.7 against about 204 aF/um at minimum width).
     - high
     - Every limit and length table states its neighbour case; the default is two quiet neighbours at the routing pitch, and the isolated line is extra information.
     - not built yet (release 0.3); row ``plan:0.3:neighbour_case``
   * - 21
     - Magic's isolated line is exactly linear in W, so the Ciso row cannot fail on the fit, and nothing shows that a later stage uses Ciso where it should.
     - medium
     - The fault ``isolated_from_edge`` reads the isolated line from the edge part and must fail the Ciso row; rcline's three neighbour cases are to be tested against Ciso, Cge + Cc and Cg + 2Cc.
     - the fault ``isolated_from_edge`` (caught at 17.4%); the rcline test is not built yet (row ``plan:0.2:rcline``)
   * - 22
     - When no split meets 5% in cross-validation the build has no rule.
     - medium
     - The split with the least score is written and marked, and the row ``met1_split_cv_worst`` and the second-grid rows then judge it.
     - ``tests/test_fit.py`` (no split meets the bound), sign-off row ``met1_split_cv_worst``
   * - 23
     - The split depended on the order of the configured list, so splits of equal score could be picked by editing it.
     - medium
     - Splits are ranked in code by the number of subregions, then by spacing parts.
     - ``tests/test_fit.py`` (the choice ignores the order of the list)
   * - 24
     - A refit in the cross-validation keeps the written model's order, so a four-point subregion is refitted through three points.
     - low
     - None. The refit judges the model class that is written, which a lower order would not; the rule is stated in ``doc/wire_model.rst``.
     - ``tests/test_fit.py`` (orders capped and recorded)
   * - 25
     - Subregion corners and the sides of the range were judged by nothing, and the model steps at a subregion boundary.
     - low
     - Corners are scored by the full fit's error there; the log-midpoints along the four sides of the range are extracted into the comparison; the largest step at a boundary is reported, and a point on a boundary takes the lower subregion.
     - ``tests/test_fit.py`` (a bad corner is scored), ``tests/test_bench.py`` (range sides count in the worst), ``tests/test_report.py`` (boundary step against a hand value), sign-off row ``met1_holdout_worst``
   * - 26
     - Cc alone is 4.8% off at S = 2.64 um and is not gated, while SPEF may write coupling capacitors.
     - low
     - SPEF that writes coupling capacitors needs its own gate on Cc.
     - not built yet (release 0.3); row ``plan:0.3:coupling_gate``
   * - 27
     - The plan's structure count and proof rows no longer match the build.
     - low
     - ``doc/wire_model.rst`` gives the counts and figures of the build; the per-split study and the 100 um check stay on the pending list.
     - rows ``plan:0.1:subregion_study`` and ``plan:0.1:length_check``
   * - 28
     - The held-out row is called the largest of signed figures, so a large negative error could lose to a small positive one.
     - high
     - The code takes the largest magnitude, and the manual now says so.
     - ``tests/test_bench.py`` (worst of the totals in either order, with the negative one larger), ``tests/test_holdout_gate.py`` (negative worst)
   * - 29
     - The store key held the deck, Magic's version and the tech file, but not the Magic script, the magicrc, the KLayout script or KLayout's version, so a changed extraction could be served stale values.
     - high
     - The key's second part is a hash of the tech file, the magicrc, ``extract.tcl``, ``five_lines.py`` and KLayout's version. Every structure was extracted again under the new key, with unchanged figures.
     - ``tests/test_store.py`` (a changed script, tech file or KLayout version gives a new key)
   * - 30
     - A second-grid structure missing from the store could shrink the set the worst is taken over.
     - high
     - None needed. The bench and ``parload run --fit-only`` fail and name the first missing structure.
     - ``tests/test_bench.py`` (structure missing from the store)
   * - 31
     - The manual did not describe the error on a query outside the fitted range.
     - medium
     - The manual states it. The model raises an error naming the layer, the value and the range.
     - ``tests/test_model.py`` (spacing and width just out of range, range ends pass)
   * - 32
     - The model has no end term, so a short line reads low, and no figure judged how short.
     - medium
     - The length check reports the end fringe (intercept of 25 and 50 um) and the length below which leaving it out costs 5% (29, 34 and 40 um at the widest point). The line builder of release 0.2 must add it or state its shortest line.
     - ``tests/test_study.py`` (end fringe and shortest length against hand values); row ``plan:0.2:line_ends``
   * - 33
     - The paper's 3% claim was compared on the totals only, which can hide a part's error.
     - medium
     - The 3x2 fitting error of each part is reported beside the totals (Cc 0.45%, 0.40%, 0.13%).
     - ``tests/test_study.py`` (per-part figures of a split), ``parload run``
   * - 34
     - Cc is neither gated nor reported along the sides of the range.
     - medium
     - Its worst along the sides is reported (no larger than on the 12 by 12 points). A gate on Cc waits for a view that writes coupling capacitors.
     - row ``plan:0.3:coupling_gate``
   * - 35
     - The reference comparison left the percentage basis, the last row's coupling, out-of-range spacings and failures unstated, and called met3's difference "above".
     - medium
     - The manual states the basis (model against reference), that the last row has cc = 0, that spacings outside the range are listed, and that a missing or garbled rule file stops the build. The met3 wording is corrected.
     - ``tests/test_reference.py`` (missing file, missing layer table, garbled lines, hand value at one row)
   * - 36
     - The study table showed one split per spacing count, hiding the width splits.
     - medium
     - The manual gives the largest difference between width splits of one spacing count (0.0001%). ``LAYER_splits.csv`` holds all twelve.
     - ``parload run`` (``LAYER_splits.csv``)
   * - 37
     - The split is chosen by leave-one-out, not by the second grid, so met3 uses 2x1 where 1x1 would meet 5% there; some sections named no run; the fault was not described; a ratio was rounded from rounded values.
     - low
     - The choice is kept (case 4 of the first issue's review) and stated in the manual. Every section names its run, the faults have a section, and the ratios are given from unrounded values.
     - ``doc/wire_model.rst``
   * - 38
     - The current window is the whole simulated span and needs only one rising and one falling far-end crossing, so a run that stops while an edge still moves charge reads its average and RMS low, and both tools share the error.
     - high
     - Both ends of the window must find the far end within 1% of VDD of a rail, or the measurement fails.
     - ``tests/test_measure.py`` (18 mV passes, 18.1 mV fails, at either end), ``tests/test_compare.py`` (a run stopped at 1.2 ns fails)
   * - 39
     - Under the deck's 1 ps cap the adaptive mode runs on nearly ngspice's grid, so a broken error estimate would still pass the comparison.
     - high
     - The comparison also runs the adaptive mode with a 1 ns maximum step, and the fault ``no_step_error`` leaves the estimate at zero. An estimate a hundred times too small still passed the eight decks it was tried on, because the trapezoidal rule is accurate well inside the bounds here.
     - ``tests/test_comparison.py`` (uncapped), sign-off fault ``no_step_error``
   * - 40
     - Nothing outside rcline checks the one-side and two-side cases or the met2 and met3 sheet resistance, so a wrong sum of parts or swapped Rsq would pass.
     - high
     - Reference lines on met2 (two sides) and met3 (one side) beside the met1 isolated line, C from the stored five-line extractions.
     - ``tests/test_reference_line.py``
   * - 41
     - The reference line's bound on total delay is three times looser on the wire's resistance, and Rsq could come from the same accessor as rcline's.
     - high
     - The bound is 5% of the wire's share (delay less that of the same line with a thousandth of its R), and the test reads Rsq from the tech file itself.
     - ``tests/test_reference_line.py``, sign-off fault ``width_nm_for_um`` (-100% of the share)
   * - 42
     - The bordered node has plain Newton, no corners of its own and no stated operating point, which a tabulated driver will need.
     - medium
     - A Newton step that raises the residual is halved; the source may list corners; the operating point settles the node. The driver table itself comes with the driver issue.
     - ``tests/test_solver.py`` (a kinked current against its closed form, a source non-zero at t = 0 with its corners), and the driver tables through the bordered node in the sign-off benches ``cellwire_*``
   * - 43
     - N is converged on delay alone, for one drive.
     - medium
     - The criterion also holds the far-end slew and the RMS and peak of the line's current. N holds for the drive it was found with, so the driver stage must converge with its own tables.
     - ``tests/test_rcline.py`` (segment doubling); the cellwire comparison doubles the segments with the driver tables in the solver (``parload.benches.cellwire.converge``), run by the sign-off benches ``cellwire_*``
   * - 44
     - A card on the first line of an included file could be dropped as a title.
     - medium
     - None needed: only the top-level deck has a title line, as in ngspice. The manual now says so.
     - ``tests/test_reader.py`` (an include whose first line is a card)
   * - 45
     - The end fringe is left out, so lines just above the refused length carry up to 5% too little capacitance, and the refusal is not in the plan.
     - medium
     - The bias is stated in the manual. The end fringe is measured at four points a layer only, which is no model to add it from. A missing layer summary fails.
     - ``tests/test_rcline.py`` (just under and just over the shortest length, missing summary)
   * - 46
     - The benchmark set an uncapped solver against a capped ngspice.
     - medium
     - ngspice is also run uncapped, and the manual states what each core-second figure covers.
     - ``scripts/benchmark.py --stage solver``, table in ``doc/solver.rst``
   * - 47
     - ``library_transition`` assumes 20-80% thresholds and does not check the header's.
     - low
     - The kit header reader refuses slew thresholds other than 20% and 80% and delay thresholds other than 50%.
     - ``tests/test_kitlib.py`` (a threshold of 21%)
   * - 48
     - The driver needs each pin's index_1, the derate and the ``when`` states from the kit Liberty, but the reader was planned for the later Liberty issue; with a derate of 1.0 hdll's 1.5 ns point gets a 33% slow ramp.
     - high
     - ``parload.kitlib`` is built with the driver stage, and input ramps come from the inverse of ``library_transition`` with each header's derate.
     - ``tests/test_kitlib.py`` (1.5 ns gives 1.875 ns in hdll and 2.5 ns in hd, exact)
   * - 49
     - A bench cell missing from ``[library] cells`` is extracted C-only, and a bench would compare a netlist about 9% faster than the RC one with no error.
     - high
     - Every bench cell stays listed with ``parasitics = "rc"``, the full build extracts with ``signoff/parload_full.toml``, and the driver stage refuses a subcircuit with no resistor, naming the cell.
     - ``tests/test_driver.py`` and ``tests/test_netlists.py`` (the C-only netlist that ``signoff extract`` wrote for hdll nand2_8)
   * - 50
     - The average current cannot fail, because the line's charge fixes it for any driver that completes both edges.
     - medium
     - The average is checked against C * V * rate by hand; the cellwire rows gate delay, slew, RMS and peak.
     - ``tests/test_cellwire.py`` (1 mm of met1 behind xor2_1: solver +0.25% and ngspice +0.20% of 2 C V over the window)
   * - 51
     - The slow state was picked by delay at one slew and one load, but the slew-limited load and the wire lengths are set by transition at the largest slew and large loads, where another state can be slowest.
     - high
     - Picks run at the smallest, middle and largest kit slew into the middle and largest kit load, and every state that is slowest in delay or in transition at any of the six points gets tables at every slew.
     - ``tests/test_driver_picks.py`` (product plan with a state slowest in transition alone); the limits issue judges the load at max_transition (``plan:0.3:limits``)
   * - 52
     - The bench chose one pin and state by the mean of both edges, which can be the product's pick for neither edge, so the tables that later stages read were not judged.
     - high
     - The bench cases are the product's own picks per edge; a case whose edges pick different states splits into one pulse per state, each judging its own edge.
     - ``tests/test_driver_picks.py`` (xor2 picks that split, in both orders), the sign-off benches ``cellwire_*``
   * - 53
     - At the highest toggle rate edges come 1 ns apart, inside a table's window, and the handover between tables was neither defined nor judged.
     - high
     - A table that would take over before the one before it has settled is an error. Closer edges, which the EM limit at 1000 MT/s needs, were modelled and judged by the limits issue (Load limits, section Edges closer than the output's settling), which took the row ``plan:0.3:em_toggle_handover`` off ``signoff/pending``; a rate at which a table does not settle before the next edge is case 108.
     - ``tests/test_driver_table.py`` (a handover just before and just after settling), ``tests/test_handover.py``
   * - 54
     - The EM pick took the shortest delay, which in a two-stage cell need not be the largest current into the line.
     - medium
     - The EM pick is the largest peak current into the largest kit load at the smallest slew.
     - ``tests/test_driver_picks.py`` (a state with the larger peak but not the shorter delay, both orders)
   * - 55
     - The bench compared two of the seven slews, and never the largest, which the slew-limited load uses.
     - medium
     - A slow case at the largest kit slew is added. The other four slews are judged only where they are a bench case; a comparison at every slew of every table would cost a reference run each.
     - the slow_last cases of the sign-off benches ``cellwire_*``
   * - 56
     - The full build printed the cellwire comparison of all eight cells but gated nothing.
     - medium
     - A cell over 10% at a corner is printed as left out with its figure, and ``parload run`` ends with an error unless ``signoff/pending`` lists it with its figure; a listed cell that passes is an error too.
     - ``tests/test_driver_build.py`` (10.1% and 10% in both orders, a figure that is not a number, a miss that is not listed, a listed cell that passes); the full build at tt left out hdll and hd mux2_8 (17.80% and 15.42%), which stand on ``signoff/pending``
   * - 57
     - A measurement that fails, or a related pin that does not switch the output, was not stated to be an error.
     - medium
     - A crossing that is not found is an error naming the cell, arc and corner, and a table whose current at half supply does not change sense with the edge is refused.
     - ``tests/test_driver.py`` (a pick that never crosses, a table that never switches)
   * - 58
     - The 13 held voltages are fixed, and the interpolation between them is judged only through the bench cells.
     - medium
     - None yet. A check at the voltage midpoints that adds points where the interpolation misses is not built. The maximum step of the table runs is now stated.
     - ``plan:0.2:driver_volt_midpoints`` on ``signoff/pending``; the sign-off benches ``cellwire_*`` meanwhile
   * - 59
     - The table cache ignored the header's options, so a change of reltol or method would reuse tables made under others.
     - medium
     - Every option of the header except the seed is in the key, beside the deck's own options, which are parameters of the run.
     - ``tests/test_driver_table.py`` (reltol changes the key, the seed does not)
   * - 60
     - Smaller points: the output capacitance is one mean value, the kit's ``when`` narrowed the states the function allows, the input capacitance's side state and the per-edge judging were not stated.
     - low
     - The mean is stated with its reason; states come from the function, and a ``when`` that names no switching state is an error; the manual states the side state and that delay and slew are judged per edge. A test of the output capacitance at two sweep rates on a real cell is not written; run outside the build on hdll mux2_8, the sweep gives 13.1 to 17.2 fF at 200 ps and 6.5 to 6.8 fF at 20 ps (``doc/driver.rst``, Figures).
     - ``tests/test_driver_picks.py`` (cell states), ``doc/driver.rst``
   * - 61
     - The sign-off's reference is one median per corner over the library, in which xor2_1 can ship at 19 to 26% while the library passes.
     - high
     - ``parload median`` takes the same median per cell and corner from the sign-off's ``reference.CORNER.csv``, checks its library median against the sign-off's figure, and fails when a cell over 10% is in a library or a listed cell is present. The char stage leaves out every cell and corner that ``signoff/pending`` lists, in both configurations. Measured on the first full build, before the kit's ngspice mode (case 107), hdll and hd nand2_8 at ss (12.39%, 11.54%) and hd nand2_8 at ff (15.72%) were left out and listed. In the all-cells sign-off of the repair, which decided the leave-outs, hdll nand2_8 at ss is within the bound (8.39%) and is now written. hd nand2_8 at ss and ff (11.59%, 14.94%), hdll xor2_1 at ss (11.07%) and both xor2_1 cells at tt and ff (18.25 to 33.17%) are left out and listed.
     - ``tests/test_median.py`` (a cell at 10.1% at ss only, one at 10.0%, both orders of the worst pick, medians by hand, own against kit), ``tests/test_char.py``; ``parload median`` after ``signoff run`` in CI
   * - 62
     - CI on two cores cannot hold nand2_8 and xor2_1 of both libraries at three corners with a midpoint study.
     - high
     - klu, a window that ends once the output passes 90% of its swing, and a maximum step from a calibrated resistance cut a 7 by 7 table of hdll nand2_8 at tt to 30.2 core-seconds for both edges (0.110% from a 0.5 ps, reltol 1e-5 reference). The midpoint study runs in the full build, its points are committed in ``config/char_grid.toml``, and the CI sample characterises that grid.
     - ``scripts/benchmark.py --stage point`` and ``--stage char --sample``; ``.ci/run`` of commit 43c415a on two cores, 26 min 54 s, of which the char stage 750 core-seconds in 2,156 runs
   * - 63
     - The char stage would simulate a C-only netlist of a cell missing from ``[library] cells`` with no error.
     - high
     - Every bench cell stays listed with ``parasitics = "rc"`` (hdll xor2_1 too, whose Liberty stands on ``signoff/pending``), and the char stage refuses a subcircuit with no resistor, naming the cell and corner.
     - ``tests/test_char.py`` (the C-only netlist of hdll nand2_8)
   * - 64
     - Both nand2_8 cells are left out at ss and hd nand2_8 at ff, so the cells are not judged at three corners, and the cause was not measured. These leave-outs were decided before the kit's ngspice mode (case 107). In the all-cells sign-off of the repair hdll nand2_8 is within the bound at ss (8.39%) and is written there, while hd nand2_8 stays out at ss and ff (11.59%, 14.94%).
     - high
     - The leave-out is the rule for a cell over the kit median (case 61); the gate, the sign-off's ``reference`` and ``parload median``, is not on ``signoff/pending`` and passes on what is written. The cause was first measured at three kit points of each edge of hd nand2_8 A to Y, in runs without the kit's ngspice mode (case 107). There the ``libs.tech/ngspice`` models moved the falling delays from -20.3, -10.4 and -8.7% against the kit to -9.1, -0.5 and +0.3% at ss, and from +11.2, +22.1 and +16.6% to -7.3, -4.2 and -3.4% at ff, while tt moved little. The cause study of the repair, in the kit's mode, compares the whole cell at the kit's index points instead. On the ``libs.tech/ngspice`` models the median of hd nand2_8 against the kit falls from 12.20% to 3.71% at ss and from 15.04% to 5.96% at ff, and rises from 3.81% to 4.76% at tt. The sign-off simulates ``libs.tech/combined``, so the tables stay on it.
     - the rows of the left-out cells on ``signoff/pending``; ``doc/liberty.rst`` (Kit median per cell)
   * - 65
     - A left-out cell is never measured again, so its listed error goes stale.
     - medium
     - The char stage still characterises every left-out cell at every corner, CI included, and prints its median against the kit at the kit's own index points. A second sign-off configuration that would judge the left-out libraries is not built. The pending key holds the full cell name, so hd and hdll differ.
     - the CI output of ``parload run --sample``; ``build/char/summary.json`` (``kit_points``)
   * - 66
     - One median over a cell's tables can hide a bad arc, and the sign-off also compares at added points, where the kit's own interpolation error counts.
     - medium
     - None beyond the figures: the specification's figure is the median, every table is judged point by point by the ``arcs`` check, and the median at the kit's own points is printed beside it (at most 1.1 points apart between the all-cells sign-off and the full build of the repair, for hd xor2_1 at ff with 33.17% against 34.30%). Medians per arc are not built.
     - ``doc/liberty.rst`` (Kit median per cell)
   * - 67
     - The midpoint study had no stated outcome when it still missed after three rounds, and no margin for the difference between its runs and the sign-off's.
     - medium
     - A group that still adds points after three rounds is an error naming the cell, pin, corner and midpoints, and a point is added where interpolation takes more than 80% of the bound.
     - ``tests/test_char_tables.py`` (a midpoint at 0.85 of the bound, with the margin and without); the full build
   * - 68
     - The CI sample trusts ``config/char_grid.toml`` after the deck, models, method or kit grid have changed.
     - medium
     - Each study entry holds the hash of the netlist, the model header, the deck, the method, the states and the kit grid it ran on, and the sample build fails when an entry of a characterised cell is missing or was made on other inputs. A rerun of one table's midpoints in CI is not built; the ``arcs`` check draws one point between points of every table.
     - ``tests/test_char.py`` (a matching, a stale and a missing entry)
   * - 69
     - A run that stops when the output passes 90% can end before a slow falling input crosses half supply, and the figures assume 50% and 20-80% thresholds.
     - medium
     - A run stops only once the related pin is within 1% of its final rail and the output has passed 90% of its swing. ``parload.kitlib`` refuses a header whose thresholds are not 50% and 20-80%, so no kit is measured at other thresholds.
     - ``tests/test_char.py`` (the stop expression for both edges and both senses), ``tests/test_kitlib.py`` (``threshold_21.lib``)
   * - 70
     - The pin capacitance finds no switching state for some pins of dfrtp_2 and ebufn_2 and leaves out ebufn_2's Z, and the second simulation checked the rising edge only.
     - medium
     - The second simulation now checks both edges. dfrtp_2 and ebufn_2 are not characterised yet, and their pins' states come with them.
     - ``tests/test_char.py`` (pin A of hdll nand2_8, rise and fall); ``plan:0.3:char`` on ``signoff/pending``
   * - 71
     - The char runs keep neither the charge nor the squared current of a point, which the toggle-rate table was planned to take from them.
     - medium
     - None in this issue: the toggle-rate table is not built, and its row says that it must add both to the char runs or run its points again to settled.
     - ``plan:0.3:toggle_rate`` on ``signoff/pending``
   * - 72
     - An extrapolated corner has no kit header of its own, and two grids of one shape could share a template name.
     - low
     - Extrapolated corners are not built and stand on the list. Templates are named by shape, with a suffix for each further grid of the same shape.
     - ``plan:0.3:extrapolated_corner`` on ``signoff/pending``; ``tests/test_liberty.py`` (two grids of one shape)
   * - 73
     - The slowest-state rule is exercised only by unit tests, and a kit ``when`` could leave a state that the function allows unsimulated.
     - low
     - Every state in which a related pin switches the output must stand in a kit group of that pin, or the char stage stops naming the states. Cells with more than one state come with xor2_1.
     - ``tests/test_char.py`` (a kit cell with one ``when`` of two), ``tests/test_char_tables.py`` (the slowest state, both orders)
   * - 74
     - ``pytest.approx`` keeps its absolute tolerance of 1e-12 when only ``rel`` is given, so a comparison of seconds or farads passed within 1 ps or 1 pF whatever its relative bound. The falling pin capacitance by a resistor read 15.8 fF against 20.4 fF and passed a 15% bound.
     - high
     - Every such comparison in the char tests and the earlier ones found by a search of the suite (cellwire stop time, driver output capacitance, table corners, settling times and Thevenin fit, crossing times, playback capacitance, the hdll transition conversion) now sets ``abs=0``. The resistor check of the pin capacitance is timed from 10% to 90% of the swing, where a time to half supply counts only the charge moved by then. Every test passed with the tolerance in force.
     - ``tests/test_char.py``, ``tests/test_cellwire.py``, ``tests/test_driver.py``, ``tests/test_driver_table.py``, ``tests/test_measure.py``, ``tests/test_playback.py``, ``tests/test_kitlib.py``
   * - 75
     - Two kit timing groups of one related pin, hdll xor2_1's ``(B)`` and ``(!B)`` of A and hd xor2_1's positive and negative groups of A without ``when``, shared one key of ``config/char_grid.toml`` and of the added points, so one group's study would have taken the other's place.
     - high
     - A group's key is its cell, corner, related pin, ``when`` (empty where the kit writes none) and timing sense, and the file writes all five.
     - ``tests/test_char_tables.py`` (four groups of A in one file, a doubled entry, an entry without its ``when``), ``tests/test_char.py`` (added points go to the group of their sense only)
   * - 76
     - hd xor2_1 writes each input as two groups without ``when``, one positive_unate and one negative_unate, and the char stage stopped because a group's states did not all share its sense.
     - medium
     - A group without ``when`` takes the states of its own sense, a non_unate group every state, and the cover check still finds a state that no group takes.
     - ``tests/test_char.py`` (``sense_groups_cell.lib``, ``one_sense_cell.lib`` with one group missing, and ``wrong_sense_cell.lib`` with a sense that no state has)
   * - 77
     - The Liberty writer took two groups with the same related pin, ``when`` and timing type for one group given twice, which hd xor2_1's two groups of each input are.
     - medium
     - The timing sense is part of the key.
     - ``tests/test_liberty.py`` (a group given twice names its sense)
   * - 78
     - A cell written at one corner and left out at another was covered only by the full build.
     - medium
     - Writing or leaving out a cell at a corner is one function, run by the build for every cell and corner.
     - ``tests/test_liberty.py`` (``left_out_one_corner.pending``: hdll nand2_8 written at tt and ff, listed at ss)
   * - 79
     - The kit median report listed only the cells of each library, so the measured error of a cell left out stood only in its pending row.
     - low
     - The report lists every cell left out with the char stage's own median at the kit's index points, and a garbled summary is a problem.
     - ``tests/test_median.py`` (a cell left out at ss, with and without the summary)
   * - 80
     - The sign-off reports 20 items of hdll xor2_1 at ss 5 to 14% slower than the waveforms its own decks write, read again here by linear interpolation, which agree with the tables.
     - medium
     - The items stood on ``signoff/pending`` as 'tool:' rows, with a char run at a twentieth of the step standing in at three of the grid points. The waveforms read here came from runs without the kit's ngspice init, which the sign-off uses (case 107), so the claim was not true; the rows and the stand-in test came off with case 107's fix.
     - ``signoff run`` in CI; ``signoff/pending``
   * - 81
     - The device comparison reports a transistor whose type differs between the CDL and the layout (hdll dfrtp_2 has four clocked ``nfet_01v8`` of the CDL drawn as ``special_nfet_01v8``) as one device on each side only, not as one type difference.
     - low
     - None yet: the cause study compares xor2_1, whose types agree. The pairing comes with dfrtp_2's characterisation.
     - ``tests/test_devices.py`` (a device on one side only); ``plan:cells:sky130_fd_sc_hdll__dfrtp_2`` on ``signoff/pending``
   * - 82
     - A kit buffer cannot give every input transition of the cause study: at the middle transition its fastest output is slower than the target at some rising inputs, and at other rows one added capacitor does not hold the input within 1% across the output loads.
     - low
     - Such a row raises with its reason in the product's shaped runs, and the study leaves it out of its comparison and lists it (17 arc rows of 96 of xor2_1 in the cause study of the repair, as before, and 42 of 48 of nand2_8), giving the number of points each median compared.
     - ``tests/test_shaped.py`` (a target just past the reach, the halving count, a row point just inside and just past 1% in both orders)
   * - 83
     - The kit's CDL carries no drain or source areas, so a run of it leaves out the junction capacitance as well as the wiring, and its stress entries are not the extraction's.
     - low
     - The CDL's stress and area entries are dropped and its widths, lengths and multipliers kept, and the manual says that the CDL run lacks both capacitances.
     - ``tests/test_cause.py`` (the CDL as ngspice devices, with a two-fold device and garbled cells)
   * - 84
     - max_capacitance taken as the least of the slew limit and the met1 path's EM limit puts a net that goes on to met2 through one via (0.29 mA) over its limit: at 1000 MT/s the met1 path allows about 190 fF and the met2 path about 150 fF (hdll nand2_8, tt).
     - high
     - ``max_capacitance`` is the least of the slew-limited load and the EM-limited loads of the met1, met2 and met3 paths at 1000 MT/s (``parload.limits.pick``); the report names the binding one. In the full build of the repair every nand2_8 pin at tt and ff is bound by the met2 path's via (150.5 and 152.0 fF at tt, 138.3 and 140.4 fF at ff, hdll and hd), and at ss by its slew-limited load.
     - ``tests/test_limits_pick.py`` (``test_max_capacitance_least_both_orders``, ``test_binding_path_both_orders``), ``tests/test_limits_rules.py`` (``test_binding_element_both_orders``, ``test_met3_bound_by_its_via``), and the sign-off fault ``greatest_load``
   * - 85
     - An EM search that stops where the output no longer swings within 10% of a rail reads the toggle limit as the EM limit: hdll xor2_1 at tt stops swinging at 1000 MT/s near 22 fF, where its average current is about a tenth of the mcon's limit.
     - high
     - The EM-limited load is searched up to the slew-limited load, counting the current whether or not the swing completes; a path that meets every limit there is reported as not EM-limited with its shares; the toggle limit is a figure of its own and never enters ``max_capacitance``. The em bench runs at the smaller of the EM-limited and slew-limited loads and gates RMS and peak current.
     - ``tests/test_limits_em.py`` (``test_pin_not_em_limited_below_its_slew_limit``, ``test_toggle_limit``, ``test_just_past_the_em_limit``), the sign-off rows ``em_*_rms_pct`` and ``em_*_peak_pct``
   * - 86
     - The slew-limited load takes the worse of two edges and nothing tested the pick: on every sample pin the rising edge binds, and on xor2_1 at a fraction of the falling edge's load, so a pick of the better edge would write several times the value. In the full build of the repair the xor2_1 pairs range from 76.2 against 200.5 fF (hd xor2_1 at ff) to 42.0 against 299.7 fF (hdll xor2_1 at ss), with hd xor2_1 at tt at 58.6 against 183.2 fF. The ratios of a third to a fifth first quoted here were taken before the kit's ngspice mode (case 107).
     - high
     - The edge with the smaller load binds (``parload.limits.slew.binding_edge``), and the NLDM check takes the larger of the rise and fall transitions of every timing group at the found load.
     - ``tests/test_limits_slew.py`` (``test_the_smaller_load_binds`` in both orders, ``test_the_larger_of_rise_and_fall_is_checked`` in both orders), ``tests/test_limits_stage.py`` (every sample pin and corner)
   * - 87
     - CI on two cores has no room for a larger sample once the limits stage and its benches are added.
     - high
     - The CI sample stays nand2_8 and xor2_1 of both libraries; the limits stage runs its slew bisections as one ngspice process a round for every candidate of a pin and its EM searches in the solver, in worker processes (926 ngspice runs in 205 core-seconds and 628 solver runs in 95 core-seconds for the four sample cells at three corners, by the benchmark of the sample before the kit's ngspice mode, and 926 ngspice runs in 323.9 core-seconds and 615 solver runs in 228.0 core-seconds in the CI run of commit 9281354, in that mode); every long stage prints its progress against its budget by count; the benchmark holds the sample's ngspice runs against the plan's cap and fails over it; ``.ci/run`` prints its time per step. The buffered-output issue adds the bench of hdll mux2_8 at three corners to the sample. Before it, a table's window was cut to start from the cell's own settling and a late pick runs again alone; with it, the CI run of commit caf9073 took 57 min 3 s on two cores (sample build 2,480 s, tests 420 s, sign-off 522 s), 9 min 35 s more than commit 7e9f39d, of which hdll mux2_8's driver runs are about 1,060 s of core time.
     - ``tests/test_progress.py``, ``tests/test_benchmark.py``, the CI time of each landing (closing notes), ``scripts/benchmark.py --stage window``; the sample's count over the cap stands on ``signoff/pending`` (``plan:budget:ci_sample_runs``)
   * - 88
     - The slew-limited load of hdll nand2_8 at tt (652.8 fF) and of nand2_8 at ss (884.7 and 1193.1 fF as found without the kit's ngspice mode, 775.6 and 1187.8 fF in the full build of the repair) lies past the last load of the kit's index (635.8, 706.1 and 933.1 fF), so the NLDM table has no entry to check it against and the written table would be extrapolated at ``max_capacitance``.
     - medium
     - The full build adds a load point 10% past such a load, to three digits, to every timing group of that cell and corner (``config/limits_grid.toml``, generated with its generator) and runs the char and limits stages once more; the CI sample characterises the committed points and fails where a load lies past them. The midpoint study does not judge the interval such a point adds.
     - ``tests/test_limits_slew.py`` (``test_the_table_agrees_with_the_search_at_the_binding_edge``, ``test_the_last_load_point_is_read_and_one_past_it_fails``), ``tests/test_flow.py`` (a second char and limits run, and a failure when points are still missing)
   * - 89
     - A first bracket centred on the table's estimate returns the estimate itself wherever ngspice keeps the low end there, so the NLDM check reads 0.00% by construction (4 of 9 cases inside the grid in the first run of the search).
     - medium
     - The first bracket runs from the estimate over 1.2 to the estimate times 1.1, so the found load is never the table's own inverse.
     - ``tests/test_limits_slew.py`` (``test_the_first_bracket_is_not_centred_on_the_estimate``), ``tests/test_limits_stage.py``
   * - 90
     - A toggle run judged settled on its peak current as well never repeats a period within 0.5% in ngspice, whose time points fall differently in every period.
     - low
     - A period repeats when its average and RMS currents move by less than 0.5% and its extremes by less than 0.5% of the supply; the peak is read over the last period and compared by the em bench, not used to judge settling.
     - ``tests/test_limits_em.py`` (``test_repeat_rule_at_the_share``, ``test_repeat_rule_leaves_out_the_peak``)
   * - 91
     - The hand figure of the average current into a wire, the line's total capacitance times f times half its far end's variation, reads 2.67% under the solver into 1 mm of met1 at 50 MT/s, past the 2% bound, because the line near the driver overshoots the rails further than its far end.
     - low
     - None to the product: the sum over the line's capacitors of C f times half each node's variation, which is the same hand calculation node by node, agrees within 0.001%, and the far-end figure stays in the tests as a listed miss.
     - ``tests/test_limits_em.py`` (``test_wire_average_against_the_line_charge``; ``test_wire_average_against_hand`` is the listed miss); ``plan:0.3:em_wire_hand`` on ``signoff/pending``
   * - 92
     - The temperature marks, which the Liberty writer (char stage) needs, read their range from the limits stage's configuration reader, so the char stage would import the stage above it.
     - low
     - The reader of ``config/limits.toml`` lives in ``parload.config``, which every stage may import, and ``parload.marking`` uses it.
     - ``tests/test_layering.py``, ``tests/test_marking.py``
   * - 93
     - The EM search scans five loads a factor of 2 apart and bisects only between a load that meets the limits and the first that breaks them, so a current that rose above a limit and fell back between two scanned loads would be missed.
     - low
     - None: the average current rises with the load and levels off once the swing no longer completes, and the RMS current falls only a little past its largest value, which the manual states as the search's assumption. The figure first given for that fall, under 1% (hdll nand2_8 at ss, 1000 MT/s, 55 to 885 fF), was taken before the kit's ngspice mode (case 107) and no longer holds. In the full build of the repair the scan of that pin (48.5 to 775.6 fF) peaks at 0.2295 mA and ends 2.1% lower, at 0.2247 mA. The largest RMS share there is 26.9% of the limit.
     - the scanned runs kept in ``build/limits/CORNER/CELL/em-*.json``; no test
   * - 94
     - The load point added past the kit's index is not judged by the midpoint study, so the interval between the kit's last load and the added point has no between-points check of its own.
     - low
     - None yet: the interval is short (635.8 to 717 fF in hdll nand2_8 at tt) and the sign-off's ``arcs`` check judges one point between grid points of each table.
     - the sign-off ``arcs`` check of the CI sample
   * - 95
     - The CI sample's ngspice runs exceed the plan's cap of 5,000 runs: the benchmark of the sample counts 7,387 (driver tables 1,556, char tables 4,905, limits stage 926, with 628 solver runs beside them), made before the kit's ngspice mode.
     - medium
     - None in this issue: CI still ends within 60 minutes on two cores, the benchmark prints the count against the cap and fails over it, and the excess stands on ``signoff/pending``. In the kit's mode the stages of the CI run of commit 9281354 counted 7,412 runs (driver tables 1,552, char tables 4,934, limits stage 926, with 615 solver runs), and that run took 48 min 50 s.
     - ``tests/test_benchmark.py``; ``plan:budget:ci_sample_runs`` on ``signoff/pending``
   * - 96
     - The em bench gated RMS and peak current only, on the ground that the charge fixes the average; past the toggle limit the swing does not complete and the average comes from the driver model alone, and every xor2_1 pin and nand2_8 at ss run there at their max_capacitance (nand2_8 at ss takes 85% of the via's limit), so a driver table that read the average 18% low would hide a via-limited pin. The 85% was taken before the kit's ngspice mode (case 107). In the full build of the repair nand2_8 at ss takes 73% (hdll) and 84% (hd) of the via's limit at 1000 MT/s, and hdll xor2_1 at ss, whose em bench toggles at 200 MT/s (case 108), still runs past its toggle limit there (37.5 against 42.0 fF).
     - high
     - The em bench gates the average current too, within 10% (rows ``em_*_average_pct``). In the sign-off of the repair's work tree its largest error is 1.10% (hd xor2_1 at ss), and hdll xor2_1 at ss, toggled at 200 MT/s, reads -0.90%.
     - the sign-off rows ``em_*_average_pct``; ``tests/test_handover.py`` (two edges 1 ns apart into 832 fF, past the toggle limit: average -0.007% against ngspice)
   * - 97
     - The EM driver takes one input switching in one state; an inverter made of nand2_8 with its inputs joined, as the plan's small design maps it, switches both pull-ups at once and couples both inputs into the output, so its edge may carry more current than any single-input arc.
     - medium
     - None yet: the driver tables take one related pin, and the joined-input case is not measured. It stands on ``signoff/pending``.
     - ``plan:0.3:em_joined_inputs`` on ``signoff/pending``
   * - 98
     - The manual stated no run count, core-seconds or CI time for the limits stage.
     - medium
     - The counts per cell and corner are printed by the stage, written to ``build/limits/summary.json`` and read by the benchmark; case 87 gives the first run's figures and the closing note the CI run's.
     - ``tests/test_benchmark.py``; the CI log
   * - 99
     - The manual read as if the xor2_1 pins' max_capacitance were written at every corner, though xor2_1 is left out at tt and ff.
     - low
     - The manual says that the limits of a cell left out of a corner are reported and written in no Liberty, and names the left-out cells of the sample. Since case 108 hdll xor2_1 is left out at ss as well. In the sign-off of the repair's work tree xor2_1 is written for hd at ss alone.
     - ``doc/limits.rst``, section max_capacitance
   * - 100
     - The hand figure of the average current into a wire, with the far end's variation, cannot meet 2%.
     - low
     - As case 91; the average into 1 mm of met1 is also compared with ngspice of the cell and line (+0.25% and +0.20% against 2 C V over the window, hdll xor2_1 at tt).
     - ``tests/test_limits_em.py``, ``tests/test_cellwire.py``
   * - 101
     - The ff Liberty carries an EM-bound max_capacitance (hdll nand2_8, 138.3 fF, the same in the full build of the repair) with no mark that its EM figures lie beyond the LEF's Tj of 90 C, and the extrapolated mark was tested in the Liberty only.
     - medium
     - The Liberty writer puts the EM marks (beyond Tj, keyed on the corner's temperature above 90 C, and extrapolated) in the library's ``comment``; the limits report carries them at its head. The limits are not derated above Tj, because the kit gives no temperature dependence of its entries; the manual says so.
     - ``tests/test_liberty.py`` (90.0 C unmarked, 90.1, 100 and 125.0 C marked, 125.1 C both), ``tests/test_limits_report.py`` (-40.1, -40, 25, 90.1, 125 and 125.1 C)
   * - 102
     - The manual did not describe the flow module, the layering or the progress lines, and read as if the limits stage wrote a file that the char stage reads.
     - low
     - The manual's section on flow and progress says that the flow writes ``config/limits_grid.toml`` from the limits stage's result and reruns the char and limits stages, and what each stage prints.
     - ``tests/test_flow.py``, ``tests/test_layering.py``, ``tests/test_progress.py``
   * - 103
     - The load point added past the kit's index widens the last interval at ss by 38% (hdll, 706.1 to 973 fF) and 40% (hd, 933.1 to 1310 fF), and max_capacitance lies inside it without a midpoint check.
     - low
     - As case 94. In the full build of the repair, whose added points are unchanged, max_capacitance at ss (775.6 and 1187.8 fF) still lies inside those intervals, and the NLDM check at the slew-limited load there reads -0.01% in both libraries.
     - ``tests/test_limits_stage.py``
   * - 104
     - The toggle limit is that of the EM driver at the smallest slew, so a slower arc or input stops swinging at a smaller load than the one reported.
     - low
     - None: the toggle limit stands beside the EM limits of the same driver and never enters max_capacitance; the manual says whose limit it is and that a limit beyond the largest load tried is reported as lying above it.
     - ``doc/limits.rst``, section EM-limited load
   * - 105
     - Smaller accuracy points: a period compared with the one before can pass a slow drift of the output's level; the met3 path leaves out the met1 and met2 landings it crosses; a scan can miss a limit crossed between two scanned loads; the peak read by ngspice depends on its step.
     - low
     - None to the product: the plan's paths and repeat rule are kept, the met1 and met2 wires' limits do not bind on any sample path, and the peak's step dependence is measured and stated. ngspice's peak of hd xor2_1 at ss moved from 55.9 to 58.1 uA when its largest step went from 20 ps to 2 ps, measured before the kit's ngspice mode (case 107), and no run of the repair repeats that measurement.
     - ``doc/limits.rst``; the em bench rows
   * - 106
     - With ``max_capacitance`` in the Liberty the sign-off's ``arcs`` check draws other points: in the first CI run of the limits issue it read three new items of hdll xor2_1 at ss and a new point of hdll nand2_8 at ff apart from the tables, and no longer failed the other nand2_8 point, so the sign-off ended in FAIL on items that no row listed.
     - medium
     - The items first stood as 'tool:' rows, on the ground that the sign-off's decks, run again and read by linear interpolation, agreed with the tables. Those reruns had no compatibility mode, while the sign-off's logs show the kit's (case 107), so they were no evidence and the rows' claim was not true. The rows came off with case 107's fix; an item that fails in the kit's mode leaves its cell out of that corner, and the stand-in tests of the two rows' points were removed with them.
     - ``signoff run`` in CI; ``signoff/pending``
   * - 107
     - The project's runs wrote a ``.spiceinit`` holding only ``set num_threads=1`` and so ran with no compatibility mode ("No compatibility mode selected!"), while the sign-off runs ngspice with the kit's init (``set ngbehavior=hsa`` from ``libs.tech/combined/spinit``; its logs read "Compatibility modes selected: hs a"). The modes agree at tt and differ at ss and ff: hdll's pfet_01v8_hvt of w = 1 um and l = 0.18 um at ss and -40 C, gate and drain at 0 V, conducts 35.70 uA without the init and 29.72 uA with it, more than the same device at l = 0.15 um (35.21 uA) in the first case and less in the second (the deck of ``tests/test_spice.py``, run here). The 44 runs of the sign-off's two decks of hdll xor2_1 at ss, from a CI run of the limits issue's last commit (60a3755), run once with no init and once with the kit's init beside them, give 50% delays -1.2% to +14.1% apart (A to X falling with B low at slew 630 ps and 1.092 fF: 764.3 ps without the init, 822.1 ps with it, where the sign-off reported 822.1 ps). The 24 'tool:' rows came from rerunning the sign-off's decks without the init.
     - high
     - ``parload.spice.run_ngspice`` writes the kit's init, read from the kit, and then the thread line into every run folder, and fails with ``CompatibilityModeError`` when the log does not show the init's mode. The init's text joins every cache key that the model header joins. Every stage, bench and study was run again in the kit's mode, the grids and samples were regenerated, the 24 rows came off, and the left-out rows carry the new figures.
     - ``tests/test_spice.py`` (``test_run_folder_holds_kit_init_then_threads``, ``test_log_without_kit_mode_fails``, ``test_kit_mode_against_ngspice_started_in_it``), ``tests/test_driver.py`` (``test_changed_init_misses_cache``, ``test_cache_key_follows_init``); the full build and CI run of the repair
   * - 108
     - In the kit's ngspice mode the EM driver of hdll xor2_1 at ss (B falling with A low) settles 1,040 ps after its edge, past the 1,000 ps between edges at 1000 MT/s, so the solver's driver source refused the toggle and the limits stage of the full build stopped with an error.
     - high
     - A rate at which the slower EM table has not settled before the next edge is not run; every path there is reported as not computed with the settling time, ``max_capacitance`` takes the highest stated rate at which the driver holds, the em bench toggles at that rate, and the Liberty writer refuses the cell at that corner unless ``signoff/pending`` leaves it out. hdll xor2_1 is left out at ss, where its kit median misses as well.
     - ``tests/test_handover.py`` (``test_a_rate_past_the_slower_table_is_not_modelled``, both orders), ``tests/test_limits_report.py`` (the rate pick in several orders, no rate that holds), ``tests/test_flow.py`` (``test_a_cell_whose_limits_leave_out_a_rate_must_be_left_out``); the full build of the repair
   * - 109
     - The Liberty writer refused a cell whose limits leave out their stated rate only because the limits stage gave it no value, so a later change that filled the value in would write the cell from its 200 MT/s limits with every test passing.
     - medium
     - The writer refuses every cell and corner that the limits stage lists as incomplete, with a value or without, unless ``signoff/pending`` leaves it out; the routing of an incomplete record and the search at a refused rate are tested on their own.
     - ``tests/test_flow.py`` (``test_an_incomplete_cell_with_a_value_is_refused_all_the_same``), ``tests/test_limits_report.py`` (``test_a_record_that_leaves_out_its_stated_rate_gives_no_max_capacitance``), ``tests/test_handover.py`` (``test_the_search_runs_nothing_at_a_refused_rate``)
   * - 110
     - The key of a cached EM search hashed the em and search modules but not the driver table's settling rule, so a tightened rule would reuse a search run at a rate the new rule refuses.
     - medium
     - The key holds the driver table module's text and ``SETTLED_SHARE``.
     - ``tests/test_handover.py`` (``test_the_settled_share_joins_the_search_key``)
   * - 111
     - A refused rate above the stated rate of ``max_capacitance`` marked the record incomplete, though its value covers the stated rate.
     - low
     - A record is incomplete only where a refused rate lies at or below the stated rate.
     - ``tests/test_limits_report.py`` (``test_a_refused_rate_above_the_stated_one_leaves_max_capacitance_whole``)
   * - 112
     - Where the EM driver holds at no stated rate, the record raised inside the stage's last loop, after every search, and no later report or summary was written.
     - low
     - Such a record has no ``max_capacitance`` and no rate, every rate is reported as not computed, the Liberty writer refuses the cell unless it is left out, and the em bench fails with a named error.
     - ``tests/test_limits_report.py`` (``test_no_rate_that_holds_gives_a_record_without_max_capacitance``)
   * - 113
     - The manual's figures, its em bench section and its list of left-out cells did not follow the new rule or the runs in the kit's mode, and the plan's EM-limited load and max_capacitance sections state no rule for a driver that does not settle between edges.
     - medium
     - The manual of the limits stage was rewritten from the full build and the sign-off of the repair. The plan is shared and read-only here, so the rule stands in the manual alone.
     - ``doc/limits.rst`` (Figures, Reports and checks, max_capacitance)
   * - 114
     - The report's toggle table dropped a refused rate without a row, and the refusal turned any error of the driver source into a settling message.
     - low
     - A refused rate gets a toggle row that says not computed, and the refusal compares each table's settling time with the time between edges directly, while the source keeps its own check.
     - ``tests/test_limits_report.py`` (the toggle row), ``tests/test_handover.py`` (``test_a_rate_past_the_slower_table_is_not_modelled``, with the source's refusal at the same rate)
   * - 115
     - ``config/limits_grid.toml`` kept the slew-limited loads of the run that first wrote it (884.6 fF for hdll nand2_8 at ss where the full build of the repair found 775.6 fF), because the full build rewrote the file only when its load points changed.
     - low
     - The full build rewrites the file when the slew-limited loads it records differ from the run's, to the digits it holds, and runs nothing again; the CI sample never writes it.
     - ``tests/test_flow.py`` (``test_the_full_build_rewrites_recorded_loads_without_running_again``), ``tests/test_limits_report.py`` (``test_recorded_slew_limited_loads_that_differ_are_stale``), ``tests/test_char_tables.py`` (the recorded loads read back, and an entry without one)
   * - 116
     - A stage count taken from the netlist alone made xor2_1 two-stage, because its nor node gates the output stage beside A and B, and one that called an output stage buffered only when all its gates are internal made ebufn_2 single-stage, though A reaches Z only through net35 (the plan's review, the note below finding E5 and finding F2). A lookup of the internal node by the CDL's name fails on hd, whose extraction names mux2_8's node a_79_21.
     - high
     - The stage count is per arc, from topology: an arc is two-stage when its related pin gates no device channel-connected to the output, and its internal node is the stage's gate net that the pin reaches. The rule runs on the CDL, the CDL's node is found in the extraction through the device comparison's net mapping, and the extraction's topology must agree; a node that the extraction does not give is an error naming the cell and the node.
     - ``tests/test_stages.py`` (a made-up buffer, nand, xor and a cell with two internal nodes; both mux2_8 extractions; an extraction without the node)
   * - 117
     - A table taken with the output held leaves out the Miller charge that the output's slope feeds back into a buffered cell's internal node, so hdll and hd mux2_8 missed cell plus line by 17.8% and 15.4% at tt.
     - high
     - A two-stage driver: first-stage tables into the held internal node, a DC table of the output stage, and the capacitances at both nodes, solved as two coupled nodes.
     - the sign-off bench ``cellwire_hdll_mux2_8`` at three corners (spec row at most 10%; 6.52, 9.48 and 6.04% in the CI run of commit caf9073), the full build's cellwire comparison of both mux2_8 cells at three corners (5.25 to 9.48%, against 12.80 to 37.78% for the single-stage model of the same cases; ``doc/driver.rst``, Figures)
   * - 118
     - The operating point of the two-stage driver started Newton at zero, and from there it followed the first stage's nearly flat pull-up below ground to a root 27 V outside the rails, so hdll mux2_8's output started at the wrong rail and the first edge made no crossing.
     - high
     - The source gives Newton its first guess, the levels at which the tables' currents are zero before the first edge.
     - ``tests/test_solver.py`` (``test_two_stage_operating_point_rests_at_the_tables_levels``, with the root outside the rails shown without the guess)
   * - 119
     - Two cellwire cases whose capacitance runs share a cache key ran ngspice in one run folder at once, and one read the other's log while it was written, which failed as a run without the kit's mode.
     - medium
     - Runs of one cache key take turns, so the second reads the first one's result.
     - ``tests/test_driver.py`` (``test_one_key_runs_once_for_two_threads``)
   * - 120
     - A window that starts from the cell's own settling can be short, and the last tenth of a short window passes a slow drift that the fixed window of 1.5 ns would have caught.
     - medium
     - The settle test spans the last tenth of the window and 0.15 ns at least, as the fixed window did; a slew that fails it runs again alone with its window doubled, at most five times, and the benchmark compares every table of two cells with the fixed window's.
     - ``tests/test_driver_table.py`` (``test_short_window_is_judged_over_the_least_tail``), ``tests/test_driver.py`` (``test_short_window_doubles_for_its_slew_alone``, ``test_window_that_never_settles_fails``), ``scripts/benchmark.py --stage window``
   * - 121
     - The sense check ran on every table before the settle test, so a slow cell whose current had not turned by the end of its first window failed as a table of the wrong sense instead of having its window doubled.
     - low
     - The sense is judged on settled tables only.
     - ``tests/test_driver.py`` (``test_window_that_never_settles_fails`` reaches the doubling error, and ``test_table_that_never_switches`` still fails on its sense)
   * - 122
     - The Miller capacitance of mux2_8 reads about 3.6 fF with the output swept and the internal node held, and about 6.3 fF the other way round, because the output devices pass through their linear region when the internal node sweeps; in a trial comparison outside the build the mean of both slowed the falling output and gave 13.0% on hdll mux2_8 at tt.
     - medium
     - The Miller capacitor is the reading with the output moving, as the output's own edge moves it, and the larger coupling that the output sees from the internal node joins the solver's capacitance matrix as a one-way entry; the full build runs the solver without that entry as a named suspect.
     - ``tests/test_stages.py`` (``test_miller_capacitance_against_a_step``, both directions), ``tests/test_solver.py`` (``test_transcapacitance_is_one_way``), the full build's suspect table (``doc/driver.rst``, Figures)
   * - 123
     - Constant capacitors at the two nodes cannot follow the charge's dependence on bias, and the issue asks for charge against voltage where a constant misses; hdll mux2_8 misses the 5% aim at tt.
     - high
     - The one-way coupling of case 122 is built; a charge table Q(internal, output) is not, and stands on ``signoff/pending`` (``plan:0.2:stage_charge_table``). The full build measures the other suspects on every two-stage case: the joined mesh accounts for about half of the early falling delay, and the output's coupling to other signal nets is 0.01 fF.
     - the full build's cellwire comparison and suspect table of both mux2_8 cells (``doc/driver.rst``, Figures)
   * - 124
     - In xor2_1, A switching with B low moves X through the nor node, because A's nfet of the output stack is in series with B's off nfet; the per-pin rule keeps the arc single-stage because A gates a device of the stage. ebufn_2's enable arc is the same case through net39.
     - medium
     - None here: the plan keeps xor2_1 single-stage and its tables hold the nor node's response, since only the output is held. Its cellwire cases include both states of each edge and stay within 5%; ebufn_2 is not built.
     - the sign-off bench ``cellwire_hdll_xor2_1`` at three corners; ``plan:0.2:driver:ebufn_2`` on ``signoff/pending``
   * - 125
     - With the output fixed in the first-stage tables, the charge that the input ramp and the select's inverted node couple into the output through the extraction's capacitors is in no part of the two-stage model, nor the output's coupling back onto them.
     - medium
     - None needed, by measurement: the extraction couples mux2_8's output to signal nets other than its internal node by 0.0095 fF (hdll) and 0.0096 fF (hd), and the internal node to the select's inverted node by 0.23 and 0.21 fF beside about 20 fF to ground. The input's coupling into the internal node is in the first-stage tables, which hold that node while the input ramps.
     - the full build's coupling lines (``doc/driver.rst``, Figures), ``tests/test_stages.py`` (``test_net_coupling_sums_every_piece``)
   * - 126
     - A window that follows the output's delay into a load can end before a held output's internal nodes settle, and a slow tail can pass the settle test.
     - medium
     - The least tail of case 120, five doublings and then an error, and the benchmark compares every table with the fixed window's at every time of the fixed window's table, the held last row standing for the shorter table past its end.
     - ``scripts/benchmark.py --stage window``, ``tests/test_driver_table.py`` (``test_shorter_table_holds_its_last_row``)
   * - 127
     - Some tests could pass by construction: the Miller check of one direction cannot see the other, and two linear conductances converge in one Newton step.
     - medium
     - The reverse coupling is checked against a step of the internal node with the output held, the one-way entry has its own test, and the operating point test runs the coupled Newton on the tables of a real first stage. A nonlinear two-node case with a hand answer is not written.
     - ``tests/test_stages.py``, ``tests/test_solver.py``
   * - 128
     - The output stage's table might not cover the rails or an overshoot past them.
     - low
     - None needed: both axes run from a tenth of VDD below ground to a tenth above VDD in steps of VDD/30, so both rails are grid points, and past the grid the outermost slopes extend.
     - ``tests/test_driver_table.py`` (``test_stage_extends_its_outer_slopes``)
   * - 129
     - In dfrtp_2 the internal node also gates the slave's feedback inverter, and ebufn_2's enable has no starting rail, so the two-stage model as built does not take them.
     - low
     - Neither cell's driver tables are built; both stand on ``signoff/pending`` (``plan:0.2:driver:ebufn_2``, ``plan:0.2:driver:dfrtp_2``).
     - ``signoff/pending``
   * - 130
     - Nothing checks that the second edge's first-stage table takes over from the first at a matching current.
     - low
     - None needed as built: both tables of a pulse are always one related pin in one state (a cellwire case whose edges pick different states splits into one pulse a state, and the EM driver is one pin and state), and a table may take over only once the one before it has settled.
     - ``tests/test_handover.py``, ``tests/test_driver_table.py`` (``test_source_refuses_a_handover_before_the_table_settles``)
   * - 131
     - Newton on interpolated tables can cycle where the Jacobian jumps at a grid line.
     - low
     - None needed: the coupled Newton halves a step that would raise the residual, as the single node's does, at most 30 times, then fails with a named error.
     - ``tests/test_solver.py`` (``test_coupled_newton_limit_fails``)
   * - 132
     - A pick sought the output's crossing after its input's, so hdll a21oi_4's B1 rise at ff at the largest kit slew, whose output crosses half supply first, ended the full build's driver stage with no crossing found.
     - high
     - The output's crossing is sought from the start of the input ramp, and the delay may be negative.
     - ``tests/test_driver.py`` (``test_pick_of_an_output_that_crosses_before_its_input``, a made-up cell whose delay is known by hand), the full build's driver stage at ff
   * - 133
     - A pick process whose slowest copy had not settled ran every copy again with the window doubled, so at ss every bench cell's picks ran twice in full, in windows of 6 and 12 ns.
     - medium
     - The pick window starts at 3 ns past the longest ramp, and only the late copies run again, at most four times; the picks' figures are the same as before where the copies are (hdll nand2_8 at tt, every pick equal).
     - ``tests/test_driver.py`` (``test_late_pick_runs_again_alone``, ``test_pick_that_never_settles``)
   * - 134
     - OpenSTA times a falling edge into nand2_8 pins too slow, and takes hd xor2_1's X slew from both A groups with B held low.
     - medium
     - None in the product. The manual states both misses.
     - not built yet (``plan:0.3:views``)
