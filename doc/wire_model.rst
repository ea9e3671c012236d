Wire model
==========

The wire model gives the capacitance per unit length of a routed line on met1, met2 and met3 as a function of its width W and its spacing S to the neighbouring lines. It follows the parametrised interconnect capacitance model of "Integrated interconnect circuit modeling for VLSI design" (sections 4, 6 and 7), with Magic's extraction in place of the paper's field solver. One model file is written per layer, ``build/wire/sky130_LAYER.json``, and one report per layer under ``build/wire/report/``.

Structures
----------

A structure is described by a deck in the paper's ``.param name = value`` form (``decks/wire/structure.deck``). Two kinds are extracted.

.. list-table::
   :header-rows: 1

   * - Structure
     - Lines
     - Gives
   * - parallel lines over the substrate
     - 5, width W, spacing S
     - Cg (line2 to substrate), Cc (mean of line2 to line1 and line2 to line3), Cge (mean of line0 and line4 to substrate), and the totals of line2 and of the edge lines as Magic wrote them
   * - single line over the substrate
     - 1, width W
     - Ciso (the line to substrate)

``decks/wire/five_lines.py`` draws every structure of a layer as one GDS cell with the klayout module. ``decks/wire/extract.tcl`` extracts all cells of a layer in one Magic process with ``sky130A.magicrc``, ``extract style ngspice()``, ``extract all`` and ``ext2spice cthresh 0``. Each structure is extracted at 25 and 50 um, and the per-unit-length values are the difference divided by 25 um, so that the end fringe cancels. A netlist in which a line is missing, two lines are merged, a value is not a positive number or a line cannot be parsed is an error, and nothing is stored for its batch.

.. list-table:: Layers
   :header-rows: 1

   * - Layer
     - GDS drawing / label
     - W and S (um)
     - Sheet resistance (ohm/sq)
     - Upper bound
   * - met1
     - 68/20, 68/5
     - 0.14 to 3.0
     - 0.125
     - a wider line needs 0.28 um spacing (rule Met1 3b)
   * - met2
     - 69/20, 69/5
     - 0.14 to 3.0
     - 0.125
     - a wider line needs 0.28 um spacing (rule Met2 3b)
   * - met3
     - 70/20, 70/5
     - 0.30 to 3.0
     - 0.047
     - a wider line needs 0.4 um spacing (rule Met3 3b)

The minimum width and spacing are read from the WIDTH and SPACINGTABLE entries of ``sky130_fd_sc_hd__nom.tlef``, the GDS layers from the gdsii style of ``sky130A.tech`` and the sheet resistance from its resist lines. The model file and the report summary cite each by file and line.

An inner line carries Cg + 2Cc and an edge line Cge + Cc. Magic shields the substrate fringe of a line by its neighbours, so an edge line's ground part is much larger than an inner line's, and the paper's single ground part does not describe both (see Edge line and inner line). A line with no neighbours is described by neither, because both of its fringes reach the substrate (84.7 aF/um at minimum met1 width, against 46.0 aF/um for Cge alone). The single-line structure is therefore extracted and fitted as its own part.

Result store
------------

Every extraction is kept in ``build/store/parasitics.sqlite``. The key is the SHA-256 of the canonical structure deck together with Magic's version and the SHA-256 of ``sky130A.tech``. The value holds every extracted capacitance in fF and the tool versions. A structure found in the store is not extracted again. A batch is written in one transaction, so a run that is stopped loses only the batch in progress, and the next run extracts only what is missing (``tests/test_resume.py`` kills a run after its first batch commits, and once inside the second batch's transaction).

Fit
---

For each part, C(L,S,W) = L * Cs,w(S,W) with

    Cs,w(S,W) = Cw0(S) + Fs(W) * (Cw1(S) - Cw0(S))

Cw0 and Cw1 are least-squares polynomials in S (numpy) of the values at the lower and upper width W0 and W1 of a subregion. Fs is a polynomial in x = (W - W0)/(W1 - W0), fitted with lmfit to every point of the subregion with its values at x = 0 and x = 1 held to 0 and 1. Ciso has no spacing axis, so its Cw0 and Cw1 are constants.

The fit grid is 13 spacings by 13 widths, log-spaced and rounded to the 0.005 um manufacturing grid. A split divides the spacing axis into nS and the width axis into nW subregions whose bounds lie on grid points, so that a split of up to 4 by 3 keeps at least four points on an axis. The order of each polynomial is the configured maximum (3) or the number of the subregion's points less two, whichever is lower, and is recorded in the model file. A subregion with fewer than three points on an axis is an error.

Magic's sidewall coupling depends on spacing alone (44 aF/um divided by S + 0.25 um on met1), so Cw1 - Cw0 is zero for Cc and Fs would be 0/0. A part whose spread between W0 and W1 is under 1% of Cw0 at every spacing of a subregion is stored as width-independent, with Cs,w = Cw0(S).

Choice of the split
-------------------

The split is chosen on the fit grid alone. For each split from 1x1 to 4x3 every fit point is left out in turn, its subregion is fitted again without it, and the point is predicted. A refit keeps the orders of the written model and lowers an order only where fewer points remain than it needs. A corner of a subregion, which left out could be reached only by extrapolation, is scored by the full fit's own error there. The score of a split is the worst error of the inner total, the edge total and Ciso, with the reference taken as the sum of the point's own parts. Splits are ranked by their number of subregions and then by their spacing parts, and the written model uses the first that meets 5%. If none does, the split with the least score is written, the model file says that it missed, and the sign-off row ``LAYER_split_cv_worst`` fails.

The second grid is then compared: the 12 by 12 log-midpoints of the fit grid, and the log-midpoints along the four sides of the range (minimum and maximum spacing at the 12 midpoint widths, minimum and maximum width at the 12 midpoint spacings), which the inner points never reach. Neither the fit nor the choice of the split reads them. Their reference totals are summed from Magic's netlists directly, not from the parts, so that an error in the model's sum cannot cancel.

A query that falls exactly on an inner subregion boundary takes the lower subregion. The model is not continuous there, and the largest step is reported.

Results
-------

The figures of this and the following sections, up to Playback, were made by ``parload run`` on an empty ``build/`` (the model files' run field gives the command, the commit, Magic 8.3.629, KLayout 0.30.12 and the tech file's hash), and are read from ``build/wire/report/LAYER_summary.json``, ``LAYER_holdout.csv`` and ``LAYER_splits.csv``.

.. list-table:: Split per layer and error on the second grid
   :header-rows: 1

   * - Layer
     - Split (S x W)
     - Spacing subregions (um)
     - Leave-one-out worst (%)
     - Inner total worst / median (%)
     - Edge total worst / median (%)
     - Ciso worst (%)
     - Sides of the range worst (%)
     - Largest boundary step (%)
   * - met1
     - 2x1
     - 0.14-0.65-3.0
     - 4.18
     - +1.77 / 0.27
     - +0.87 / 0.17
     - -0.0004
     - 1.78
     - 0.84 (Cc)
   * - met2
     - 2x1
     - 0.14-0.65-3.0
     - 4.60
     - +2.00 / 0.22
     - +0.96 / 0.14
     - +0.0004
     - 2.01
     - 0.78 (Cc)
   * - met3
     - 2x1
     - 0.30-0.95-3.0
     - 1.34
     - +0.63 / 0.11
     - +0.31 / 0.08
     - +0.0004
     - 0.64
     - 0.23 (Cc)

The sign-off row ``LAYER_holdout_worst`` is the largest magnitude among the inner, edge, Ciso and sides-of-the-range errors. A query outside the fitted range of W or S is an error that names the layer, the value and the range. Cc alone reaches +4.76% (met1), +4.19% (met2) and +1.09% (met3) on the 12 by 12 points, and no more along the sides of the range. It is not gated, because the totals and Ciso carry the bound, so a view that writes coupling capacitors needs a gate of its own. The width axis needs no split on any layer, because Magic's capacitance is linear in W.

Subregion study
---------------

Every split from 1x1 to 4x3 is fitted and scored on the fit points (the paper's fitting error) and on the 12 by 12 points of the second grid. ``LAYER_splits.csv`` holds the figures and ``LAYER_splits_hist.png`` one histogram panel per split. The splits of one spacing count differ by at most 0.0001% in their worst second-grid error and not at all in their fitting error, so the table gives one split per spacing count, the worst error of the two totals first and the median of their absolute errors after it.

.. list-table:: Worst and median error of the totals on the second grid (%)
   :header-rows: 1

   * - Spacing parts
     - met1
     - met2
     - met3
   * - 1 (1x1, 1x2, 1x3)
     - 13.42 / 3.62
     - 13.79 / 3.44
     - 4.60 / 1.52
   * - 2
     - 1.77 / 0.20
     - 2.00 / 0.19
     - 0.63 / 0.09
   * - 3
     - 0.43 / 0.07
     - 0.51 / 0.07
     - 0.16 / 0.03
   * - 4
     - 0.75 / 0.16
     - 0.77 / 0.14
     - 0.33 / 0.09

Four spacing parts do worse than three, because three grid intervals per part cap the order at 2. On met3 the 1x1 split would meet 5% on the second grid (4.60%), but its leave-one-out score on the fit grid is 9.98%, so the written model uses 2x1. The choice is never revised by what the second grid shows.

The paper's claim
-----------------

The paper reports a maximum fitting error under 3% with the spacing range in three subregions and the width range in two (section 7). The 3x2 split is recomputed on each layer. It is reported and not gated.

.. list-table:: 3x2 split against the paper's 3%
   :header-rows: 1

   * - Layer
     - Fitting error of the totals (%)
     - Fitting error of Cc alone (%)
     - Second grid, totals (%)
   * - met1
     - 0.23
     - 0.45
     - 0.43
   * - met2
     - 0.25
     - 0.40
     - 0.51
   * - met3
     - 0.09
     - 0.13
     - 0.16

Cg, Cge and Ciso fit within 0.02% on every layer.
Magic's capacitances are smooth analytic functions of S and W, which the polynomials follow closely. The paper fitted field-solver data.

Length
------

The model assumes that C is proportional to L. Four points on the diagonal of the second grid are also extracted at 100 um (``LAYER_length_check.csv``). The 100 um totals lie on the straight line through the 25 and 50 um totals within 0.0005% on every layer. The model's per-length value differs from the slope between 50 and 100 um by at most 1.00% (met1), 1.25% (met2) and 0.47% (met3), which is its second-grid error at those points. L times the model lies below the extracted 100 um totals by at most 0.94%, 1.05% and 1.70%, because the extraction also holds the end fringe of the line. The intercept of the 25 and 50 um totals gives that end fringe, from 0.013 fF (both ends, W = S = 0.16 um) to 0.22 fF (met3, W = S = 2.725 um), and leaving it out costs 5% on lines shorter than 29 um (met1), 34 um (met2) and 40 um (met3) at the widest of the four points. The model is per unit length and carries no end term, so the line builder of release 0.2 must add it or state the shortest line it serves.

Edge line and inner line
------------------------

The paper uses one ground part for every line. ``LAYER_edge_finding.csv`` gives Cg and Cge from the extractions at the least and greatest width of every fit spacing.

.. list-table:: Cge over Cg, and the edge total if the edge line took Cg
   :header-rows: 1

   * - Layer
     - Cge / Cg at minimum W and S
     - Cge / Cg range
     - Edge total with Cg, worst (%)
   * - met1
     - 46.04 / 7.33 = 6.28
     - 1.12 to 6.28
     - -31.8
   * - met2
     - 41.39 / 4.80 = 8.62
     - 1.20 to 8.62
     - -34.2
   * - met3
     - 46.63 / 7.58 = 6.15
     - 1.35 to 6.15
     - -34.2

An edge line given the inner line's ground part would read up to a third low, so every load limit must state which neighbour case it assumes.

Reference comparison
--------------------

The wire model follows Magic, whose coupling is an analytic function of spacing, so its second-grid error says how well the polynomials follow Magic and not how close Magic is to a field solver. Two references of the kit give that second distance at minimum width: the OpenRCX rule table made from Calibre (``sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre``, the ``Metal N OVER 0`` tables, over the substrate) and the capacitance entries of the nom technology LEF (``sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``). The rule file counts li1 as its Metal 1, so met1, met2 and met3 are its Metal 2, 3 and 4. Each row holds a spacing, the coupling to one neighbour (cc) and the ground of one side of the line (fringe), in pF/um. An inner line is therefore 2 (fringe + cc), and the last row, which has no neighbour, gives an isolated line of 2 fringe. This reading follows OpenROAD's rcx sources, whose rule generation halves the middle line's ground and coupling when the table is written. At 1.68 um it gives 93.3 aF/um for an isolated minimum met1 line against Magic's 84.7, where a whole-line reading would give 46.6. The LEF gives one value per layer, CPERSQDIST W + 2 EDGECAPACITANCE, with no neighbour term.

.. list-table:: Largest difference, model against reference (%), at minimum width
   :header-rows: 1

   * - Layer
     - OpenRCX inner total
     - OpenRCX cc
     - OpenRCX isolated
     - LEF against Ciso
   * - met1
     - -9.0 (S = 1.4)
     - +8.7 (S = 0.63)
     - -9.1
     - +0.01
   * - met2
     - -10.1 (S = 1.4)
     - +16.7 (S = 0.63)
     - -10.8
     - +0.10
   * - met3
     - -19.8 (S = 1.05)
     - -14.3 (S = 1.05)
     - -8.2
     - +0.001

``LAYER_reference.csv`` lists every table spacing, and the report names the table spacings that fall outside the model's range (none at minimum width). The last row of every table has cc = 0. A missing rule file, a missing layer table or a line of it that does not parse stops ``parload run`` with an error that names the file and the layer. The LEF's value equals Magic's isolated line within 0.1%, so the LEF's area and edge values describe the same isolated line as Magic's tech file. Against the inner total the LEF's value is far lower (the model lies up to 198% above it, on met2 at S = 0.14 um), because the LEF has no coupling term. The model lies within 11% of OpenRCX's inner total on met1 and met2 and up to 20% below it on met3, and within 17% of its coupling on every layer. These are differences between Magic and the Calibre extraction behind the rule table, and the model carries them. They are reported and not gated.

Playback
--------

The sign-off bench ``wire`` plays the model back in ngspice against the transistor netlist of sky130_fd_sc_hdll__xor2_1, the weakest driver of the cell set, as ``signoff extract`` writes it with ``parasitics = "rc"``. B is tied low so that X follows A, which is driven by a 100 ps ramp. The cell drives a 1000 um inner line at the 12 diagonal points of the second grid of each layer, built once from the extracted inner total and once from the model, with the same segment resistance from the layer's sheet resistance and 8 pi segments. The figure is the difference of the far-end 50% delays divided by the wire's share of the delay (the delay with the line less the delay with no load), for both output edges.

The table below comes from the sign-off of the repair's work tree (``signoff run signoff/parload.toml``, every ngspice run in the kit's ngspice mode).

.. list-table:: Playback, worst of 12 points and both edges (%)
   :header-rows: 1

   * - Corner
     - No-load delay rise / fall (ps)
     - met1
     - met2
     - met3
   * - tt
     - 121.4 / 184.2
     - 0.997
     - 1.244
     - 0.465
   * - ss
     - 315.4 / 545.9
     - 0.998
     - 1.247
     - 0.466
   * - ff
     - 91.9 / 134.7
     - 0.994
     - 1.239
     - 0.465

The worst lies at the widest point of the diagonal on the rising edge on every layer and at every corner. The no-load delay is simulated once per corner and shared by the three layers.

Faults
------

Two deliberate faults are applied by the sign-off to a copy of the project. ``inner_coupling_once`` gives an inner line Cg + Cc and must fail ``met1_holdout_worst``, which it does at 48.4% (the other layers read 49.0% and 48.2%). ``isolated_from_edge`` takes Ciso from the edge line's ground part and must fail ``met1_isolated_holdout_worst``, which it does at 17.4% (met2 23.4%, met3 28.3%). Only the second grid, whose totals come from the netlists, can catch the first, because the leave-one-out reference is the sum of the point's own parts.

Counts
------

A build of one layer extracts 776 structures in one Magic process: 169 fit geometries, 144 inner and 48 side geometries of the second grid, each at two lengths, 25 single lines at two lengths, and 4 geometries at 100 um. It fits 12 splits for the leave-one-out choice and 12 again for the subregion study. A build whose structures are all in the store extracts nothing. In a CI run on two cores (``parload run --sample`` from an empty ``build/``, the same build as ``parload run``) each layer took one Magic process of 35 to 46 core-seconds, including the KLayout layout and the netlist checks, 20 to 26 core-seconds of fitting and 6 to 8 of the study (``LAYER_summary.json``). The playback takes one ngspice process per corner for the cell with no load and one per layer for its 24 lines with a 16-segment copy of the most resistive line.
