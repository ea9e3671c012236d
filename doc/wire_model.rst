Wire model
==========

The wire model gives the capacitance per unit length of a routed line on met1 as a function of its width W and its spacing S to the neighbouring lines. It follows the parametrised interconnect capacitance model of "Integrated interconnect circuit modeling for VLSI design" (sections 4, 6 and 7), with Magic's extraction in place of the paper's field solver. Release 0.1 builds it for met1. met2 and met3 are listed on ``signoff/pending``.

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

``decks/wire/five_lines.py`` draws every structure of a layer as one GDS cell with the klayout module, on the drawing and label layers that the gdsii style of ``sky130A.tech`` gives (68/20 and 68/5 for met1). ``decks/wire/extract.tcl`` extracts all cells in one Magic process with ``sky130A.magicrc``, ``extract style ngspice()``, ``extract all`` and ``ext2spice cthresh 0``. Each structure is extracted at 25 and 50 um, and the per-unit-length values are the difference divided by 25 um, so that the end fringe cancels. A netlist in which a line is missing, two lines are merged, a value is not a positive number or a line cannot be parsed is an error, and nothing is stored for its batch.

The minimum width and spacing (0.14 um) are read from the WIDTH and SPACINGTABLE entries of ``sky130_fd_sc_hd__nom.tlef``. The upper bound is 3.0 um, because a wider met1 line needs 0.28 um spacing (rule Met1 3b).

An inner line carries Cg + 2Cc and an edge line Cge + Cc. The paper uses one ground part for both. Magic shields the substrate fringe of a line by its neighbours, so at minimum width and spacing the edge line's ground part is 46.0 aF/um against 7.3 aF/um for an inner line. A line with no neighbours is not described by either, because both of its fringes reach the substrate (84.7 aF/um at minimum width, against 46.0 aF/um for Cge alone). The single-line structure is therefore extracted and fitted as its own part.

Result store
------------

Every extraction is kept in ``build/store/parasitics.sqlite``. The key is the SHA-256 of the canonical structure deck together with Magic's version and the SHA-256 of ``sky130A.tech``. The value holds every extracted capacitance in fF and the tool versions. A structure found in the store is not extracted again. A batch is written in one transaction, so an interrupted run loses only the batch in progress.

Fit
---

For each part, C(L,S,W) = L * Cs,w(S,W) with

    Cs,w(S,W) = Cw0(S) + Fs(W) * (Cw1(S) - Cw0(S))

Cw0 and Cw1 are least-squares polynomials in S (numpy) of the values at the lower and upper width W0 and W1 of a subregion. Fs is a polynomial in x = (W - W0)/(W1 - W0), fitted with lmfit to every point of the subregion with its values at x = 0 and x = 1 held to 0 and 1. Ciso has no spacing axis, so its Cw0 and Cw1 are constants.

The fit grid is 13 spacings by 13 widths, log-spaced and rounded to the 0.005 um manufacturing grid. A split divides the spacing axis into nS and the width axis into nW subregions whose bounds lie on grid points, so that a split of up to 4 by 3 keeps at least four points on an axis. The order of each polynomial is the configured maximum (3) or the number of the subregion's points less two, whichever is lower, and is recorded in the model file. A subregion with fewer than three points on an axis is an error.

Magic's sidewall coupling depends on spacing alone (44 aF/um divided by S + 0.25 um), so Cw1 - Cw0 is zero for Cc and Fs would be 0/0. A part whose spread between W0 and W1 is under 1% of Cw0 at every spacing of a subregion is stored as width-independent, with Cs,w = Cw0(S).

Choice of the split
-------------------

The split is chosen on the fit grid alone. For each split from 1x1 to 4x3 every fit point is left out in turn, its subregion is fitted again without it, and the point is predicted. A refit keeps the orders of the written model, so that the score judges the model that is written, and lowers an order only where fewer points remain than it needs. A corner of a subregion, which left out could be reached only by extrapolation, is scored by the full fit's own error there. The score of a split is the worst error of the inner total, the edge total and Ciso, with the reference taken as the sum of the point's own parts. Splits are ranked by their number of subregions and then by their spacing parts, and the written model uses the first that meets 5%. If none does, the split with the least score is written, the model file says that it missed, and the sign-off row ``met1_split_cv_worst`` fails.

Only then are the second-grid points extracted into the comparison: the 12 by 12 log-midpoints of the fit grid, and the log-midpoints along the four sides of the range (minimum and maximum spacing at the 12 midpoint widths, minimum and maximum width at the 12 midpoint spacings), which the inner points never reach. Neither the fit nor the choice of the split reads them. Their reference totals are summed from Magic's netlists directly, not from the parts, so that an error in the model's sum cannot cancel.

A query that falls exactly on an inner subregion boundary takes the lower subregion. The model is not continuous there, and the largest step is reported.

Results for met1
----------------

The figures below were made by ``parload run`` (model file ``build/wire/sky130_met1.json``, whose run field gives the commit, Magic 8.3.629 and the tech file's hash; the summary is ``build/wire/report/met1_summary.json``) and ``signoff run signoff/parload.toml``.

.. list-table:: Leave-one-out score per split, fit grid only
   :header-rows: 1

   * - Split (S x W)
     - Worst (%)
   * - 1x1, 1x2, 1x3
     - 29.71
   * - 2x1, 2x2, 2x3
     - 4.18
   * - 3x1, 3x2, 3x3
     - 1.17
   * - 4x1, 4x2, 4x3
     - 1.43

The width axis needs no split, because Magic's capacitance is linear in W (the fitted Fs of Cg, Cge and Ciso departs from x by less than 3e-6 over 0 to 1). The chosen split is 2x1, with spacing subregions 0.14 to 0.65 um and 0.65 to 3.0 um.

.. list-table:: Error on the 12 by 12 log-midpoints, split 2x1
   :header-rows: 1

   * - Quantity
     - Worst (%)
     - Median of absolute errors (%)
   * - inner total Cg + 2Cc
     - +1.77
     - 0.27
   * - edge total Cge + Cc
     - +0.87
     - 0.17
   * - Ciso (12 widths)
     - -0.0004
     - 0.0001
   * - Cg alone
     - +0.09
     - 0.001
   * - Cc alone
     - +4.76
     - 0.41
   * - Cge alone
     - +0.02
     - 0.0005

Along the four sides of the range the worst error of the totals is 1.78%, which is the figure of the sign-off row ``met1_holdout_worst``. The largest step at the spacing boundary of 0.65 um is 0.84% for Cc and 0.71% for the inner total. Cc alone is not gated. The totals and Ciso carry the bound, so a view that writes coupling capacitors needs a gate of its own.

Playback
--------

The sign-off bench ``wire`` plays the model back in ngspice against the transistor netlist of sky130_fd_sc_hdll__xor2_1, the weakest driver of the cell set, as ``signoff extract`` writes it with ``parasitics = "rc"``. B is tied low so that X follows A, which is driven by a 100 ps ramp. The cell drives a 1000 um inner line at the 12 diagonal points of the second grid, built once from the extracted inner total and once from the model, with the same segment resistance (125 mohm/sq from ``sky130A.tech``) and 8 pi segments (16 segments move the far-end delay by less than 0.02%). The figure is the difference of the far-end 50% delays divided by the wire's share of the delay (the delay with the line less the delay with no load), for both output edges.

.. list-table:: Playback, worst of 12 points and both edges
   :header-rows: 1

   * - Corner
     - No-load delay rise / fall (ps)
     - Worst (%)
   * - tt
     - 121.4 / 184.2
     - 0.997
   * - ss
     - 315.4 / 545.9
     - 0.998
   * - ff
     - 91.9 / 134.7
     - 0.994

The worst lies at the widest point (W = S = 2.64 um) on the rising edge at every corner.

Counts
------

A met1 build extracts 772 structures (169 fit geometries, 144 inner and 48 side geometries of the second grid, each at two lengths, and 25 single lines at two lengths) in one Magic process, and fits 12 splits. On this machine the first build took 24 core-seconds of extraction and 13 of fitting (``scripts/benchmark.py``), and a build whose structures are all in the store extracts nothing. The playback takes two ngspice processes per corner, one for the cell with no load and one for all 24 lines with a 16-segment copy of the most resistive line, and took 19 core-seconds at tt.
