Solver and RC lines
===================

Release 0.2 simulates distributed RC lines built from the wire model. ``parload.rcline`` writes a line as a SPICE deck, ``parload.solver`` runs it with a modified nodal analysis (MNA) transient, and the same deck runs in ngspice, against which the solver is compared. The driver tables of the cells come later. Here a line is driven by a PWL source through a resistor.

MNA solver
----------

``parload.solver.simulate`` takes a deck of linear resistors and capacitors and independent voltage and current sources (DC or PWL). It stamps G and C in compressed sparse columns, with one branch row per voltage source, so that the source's current is a solution variable in the SPICE sense (from the + node through the source to the - node, negative when the source delivers current). The operating point is solved from G with 1e-12 S from every node to ground, so that a node held only by capacitors still has a solution. That conductance is not present in the transient.

Integration is trapezoidal, written in companion form as (G + C/a) x1 = C x0/a + f0 + b1 with a = h/2, where f0 is the capacitor current of the previous point. The backward-Euler step is the same matrix with a = h. The LU factors of G + C/a (scipy.sparse.linalg.splu) are kept per value of a and reused for every step of that size, so a fixed-step run factors a handful of times whatever its length.

Every PWL corner of every source, and the stop time, is a point that a step lands on exactly. A step that would end within 1% of a step before a corner is stretched onto it. The step after a corner, and the first step of the run, is a backward-Euler step of a tenth of the step or of the gap to the next corner, whichever is less, because the trapezoidal rule rings on a step edge into a stiff node and backward Euler is only first order. The steps after it double back to the given step.

The two modes differ in how the step is chosen:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Mode
     - Step
   * - fixed
     - The ``.tran`` step, or the step given, everywhere except at corners as above.
   * - adaptive
     - Starts as the fixed mode does. Each trapezoidal step estimates its local truncation error at every capacitor node as h^3/2 times the third divided difference of the last four points (h^3/12 times the third derivative). A step whose largest error exceeds the tolerance is rejected and halved. A step whose error is under a sixteenth of the tolerance lets the next step double, up to the maximum step (the ``.tran`` maximum, or a fiftieth of the span). The first two steps after a corner have too few points for the estimate and keep the restart step.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Setting
     - Default
     - On reaching it
   * - local truncation error per step (``tolerance_v``)
     - 1e-4 V
     - the step is halved
   * - steps, accepted and rejected (``max_steps``)
     - 1,000,000
     - error
   * - halvings in a row
     - 30
     - error
   * - Newton iterations per point (``max_newton``)
     - 50
     - error
   * - Newton convergence
     - 1e-9 V
     -

One nonlinear current source can sit at one node (the driver node of a later release). It is solved by bordering. For each point the factored network is solved for the right-hand side alone, which gives the node's open-circuit voltage v0, and the factors' response z to a unit current at that node is kept with them. The node voltage then satisfies v = v0 + z i(t, v), which a scalar Newton iteration settles, and the whole solution is the open-circuit one plus z times the current. The matrix is never refactored inside Newton. A Newton step that would raise the residual is halved until it does not (at most 30 times, then an error), so that a kink in a tabulated current cannot make the iteration cycle. The operating point settles the node in the same way. The source may list times of its own (``corners_s``), which are treated as PWL corners.

A buffered cell's driver has two nonlinear nodes, its internal node and its output, whose currents depend on both voltages. They are bordered together: the factors give a response to a unit current at each node, the two open-circuit voltages and the 2 by 2 matrix of responses set the nodes' voltages from the two currents, and Newton with the currents' 2 by 2 Jacobian settles them, with the same limits, step halving and errors as the single node. The source may give the operating point its first guess (``start_v``), and entries of the capacitance matrix that no capacitor stamps (``transcapacitance_f``), which need not be symmetric: a buffered cell's output sees more charge from its internal node than the internal node sees from it. Two linear conductances with a transconductance between them, whose operating point is known by hand, a case held to one Newton iteration, which must fail, and a transcapacitance that pushes current one way only test it (``tests/test_solver.py``).

The bordered node is tested against closed forms in both modes: a diode-like exponential discharging 100 fF from 1 V, and a current whose slope jumps twentyfold at 0.5 V (``tests/test_solver.py``). The first stays within 1% of the closed form at every point, the second within 1% of the 1 V start.

SPICE subset
------------

``parload.solver.read_deck`` reads the subset that the RC decks use, case-insensitively. Any other card is an error that names the file, the line and the card.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Card
     - Read as
   * - first line
     - title, whatever it holds, in the top-level deck only; the first line of an included file is a card, as in ngspice (a top-level deck that ngspice runs through ``.include`` must start its title with ``*``, and ``parload.spice`` refuses one that does not)
   * - ``*``, ``;``, ``+``
     - comment line, comment to the end of the line, continuation of the card before
   * - ``R``, ``C``
     - two nodes and a positive value
   * - ``V``, ``I``
     - two nodes, a DC value, ``PWL(t v ...)`` with times strictly rising, or both
   * - ``X``
     - an instance of a ``.subckt`` of R and C only; inner nodes are named ``INSTANCE.NODE`` as ngspice names them
   * - ``.include``
     - a file relative to the including file; a missing file or a cycle is an error
   * - ``.tran``
     - tstep tstop [tstart [tmax]]
   * - ``.end``
     - end of the deck; a card after it is an error, because ngspice goes on reading past it

Numbers take the scale suffixes f, p, n, u, m, k, meg, g, t and mil, followed by letters that are ignored (10pF, 1kohm). Letters starting with a, d or e are refused, because ngspice reads them as atto or as an exponent. Ground is ``0`` or ``gnd``.

RC lines
--------

``parload.rcline.line`` builds a line of N segments on one layer. Each segment has R = Rsq (L/N) / W and a pi section of C = (L/N) Cs,w(S, W), half at each end, so inner nodes carry a whole segment's capacitance. Rsq is the nominal resist line of ``sky130A.tech`` (lines 4990 to 4992, 125 mohm/sq on met1 and met2 and 47 mohm/sq on met3), read by the wire configuration and cited with it. Lengths, widths and spacings are in um, and each public function names the unit in its parameters.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Neighbour case
     - Capacitance per um
     - Line
   * - ``isolated``
     - Ciso(W)
     - no neighbours on the layer
   * - ``one_side``
     - Cge + Cc
     - edge line, one quiet neighbour at S
   * - ``two_sides``
     - Cg + 2 Cc
     - inner line, two quiet neighbours at S

A quiet neighbour is held at ground, so coupling capacitance is written to ground. The model is per unit length and leaves out the fringe at the two line ends. A line shorter than the length at which that fringe reaches 5% of the line's capacitance is refused (29.2 um on met1, 34.4 um on met2 and 39.9 um on met3, the largest of the four length-check points in ``build/wire/report/LAYER_summary.json`` of the wire build, which must be present). The plan leaves the end fringe open, and the wire model's length check asked the line builder either to add it or to state its shortest line. A line just above that length therefore carries up to 5% too little capacitance, which makes its delay and its EM current read low by up to the same share.

At least 8 segments are used. ``rcline.converge`` doubles N from 8 until neither the far-end 50% delay and 20-80% slew of either edge nor the RMS and peak of the line's current moves by 0.5% or more, and keeps the N before the last doubling. The N holds for the drive it was found with. 2000 um of minimum met1 behind 100 ohm needs 32 segments. The line is written from ``decks/rcline/line.sp`` as a ``.subckt`` of R and C, and the testbench from ``decks/rcline/bench.sp``: a PWL ramp up and back down on ``src``, the driver resistor to ``drv``, a 0 V source ``vsense`` from ``drv`` to the line's input, and an optional far-end load. Both tools run the files as written. The wire stage's playback writes its lines with the same pi sections.

Measurements
------------

``parload.measure`` works on a waveform from either tool, linear between samples.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - far-end delay
     - from the source's 50% crossing to the far end's 50% crossing of the same direction
   * - slew
     - 20% to 80% of VDD at the far end, as measured; a library transition is only made from it by ``parload.units.library_transition``
   * - window
     - the simulated span, which must hold exactly one rising and one falling far-end 50% crossing, with the far end within 1% of VDD of a rail at both ends, so that both edges have moved their whole charge; the window is one period of the rate in C V rate
   * - average current
     - the mean of the absolute current over the window, integrated exactly on the straight pieces
   * - RMS current
     - the root of the mean square over the window
   * - peak current
     - the largest magnitude
   * - EM current
     - the current of ``vsense``, which carries the charge of the whole line for any N

A segment's current is (v(n+) - v(n-)) / R. The first segment's resistor misses the half segment at the driver node, so it reads 0.75 of the line's charge at N = 2.

``parload.units.library_transition`` divides a measured 20-80% time by the header's slew_derate_from_library (0.75 in sky130_fd_sc_hdll, 1.0 in sky130_fd_sc_hd), ``measured_transition`` is its inverse, and ``ramp_full_swing`` gives the 0-100% time of a straight input ramp for a library transition. No other code applies the derate.

Comparison with ngspice
-----------------------

Every deck of ``tests/cases/rc`` is run in ngspice 45 (reltol 1e-4, the deck's step as the maximum step, one thread) and in the solver three times: in fixed mode, in adaptive mode under the deck's maximum step (as ngspice runs), and in adaptive mode with a maximum step of 1 ns (uncapped), where the error estimate alone sets the step. The far-end delay and slew of both edges must agree within 5% or 2 ps, whichever is larger, and the average, RMS and peak current of every resistor and of ``vsense`` within 5%. The line decks are written by ``tests/cases/rc/generate.py`` from the wire model.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Deck
     - Circuit
   * - lumped_rc
     - 1 kohm into 100 fF
   * - stiff
     - eight 100 ohm segments of 20 fF with one node of 10 aF (1 fs against 2 ps)
   * - sharp_corner
     - a 0.1 ps rise with a knee, into four segments behind 50 ohm
   * - met1_short, met1_long
     - 100 um and 2000 um of minimum met1 between two neighbours, 8 and 64 segments
   * - met2_short, met2_long
     - 150 um (W 0.3, S 0.5 um) and 1500 um (W = S = 1.0 um) edge lines
   * - met2_load
     - 500 um of minimum met2 between two neighbours with 50 fF at the far end
   * - met3_short, met3_long
     - 100 um isolated and 3000 um between two neighbours, W 0.3 um

The worst errors, as ``python -m pytest -s tests/test_comparison.py`` printed them on the commit that added this manual:

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Figure
     - Fixed
     - Adaptive, capped
     - Adaptive, uncapped
   * - delay
     - 0.000 ps (sharp_corner)
     - +0.001 ps (stiff)
     - +0.018 ps (met2_long, 22.6 ps)
   * - slew
     - 0.000 ps (sharp_corner)
     - +0.002 ps (sharp_corner)
     - +0.016 ps (met2_long, 36.5 ps)
   * - average
     - +0.07% (sharp_corner, driver)
     - +0.07%
     - +0.07%
   * - RMS
     - +0.52% (sharp_corner, driver)
     - +0.25%
     - +0.25%
   * - peak
     - +2.00% (sharp_corner, first segment)
     - -0.22%
     - -0.22%

Under the 1 ps cap the solver takes within 8% of ngspice's count of points, on nearly the same grid, so the capped runs say little about the error estimate. The uncapped runs take 175 to 321 steps where the capped ones take 1,220 to 8,153, and the fault ``no_step_error`` (the estimate left at zero, so that every step doubles) fails them on five decks, by up to 7.6% on slew. An estimate a hundred times too small still passed the eight decks it was tried on (worst 21% of the bound), because the trapezoidal rule on these RC decks is accurate well inside the bounds.

The sharp corner is the hard case, because its first node settles in 0.75 ps against a 1 ps step. Before the backward-Euler step after a corner was shortened to a tenth and the steps doubled back, both modes missed there (RMS +8.7% and peak -5.4% on the driver resistor). On met1_long the uncapped adaptive mode takes 262 steps with a worst error of 1.2% of the bound, where the fixed mode at 10 ps takes 1,445 steps and reaches 4.2% of it (``test_adaptive_takes_fewer_steps_at_equal_accuracy``).

Reference line
--------------

The solver and ngspice read the same deck, so their comparison cannot see a wrong segment resistance or a wrong neighbour case. ``tests/test_reference_line.py`` writes second lines by hand. Each is 1000 um long in 50 segments, with R from the nominal resist line of ``sky130A.tech`` read by the test itself and C from the extractions of the result store, found by their own decks and not through the model. Each is driven through 1 kohm by a 20 ps ramp in ngspice, and once more with a thousandth of its resistance, which leaves the driver's share of the delay. The rcline line of the same layer, width, spacing and neighbour case is run in the solver. The far-end delay must agree within 5% of the wire's share (the delay less the driver's share).

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 16 30

   * - Line (minimum width and spacing)
     - R (ohm)
     - C (fF), extracted
     - Wire's share (ps)
     - Rcline against reference
   * - met1, isolated
     - 892.9
     - 84.75
     - 29.9
     - 0.00% of the share (88.8 ps)
   * - met2, two sides
     - 892.9
     - 232.08
     - 81.9
     - -0.41% (242.9 ps)
   * - met3, one side
     - 156.7
     - 152.35
     - 9.5
     - -0.66% (115.2 ps)

The sign-off fault ``width_nm_for_um`` passes the width in nm to the segment resistance. The met1 line then reads 59.0 ps against 88.8 ps, -100% of the wire's share, and the test fails on delay.

Benchmark
---------

``scripts/benchmark.py --stage solver`` runs 2000 um of minimum met1 between two neighbours, 100 and 1000 segments, behind 100 ohm, in ngspice and in the solver, first with every step capped at 1 ps and then with the cap at a fiftieth of the span. The core-seconds of ngspice are those of its whole process, start-up and output included, and those of the solver are its own process time. One run on this machine printed:

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 16 10 22

   * - Segments
     - Run
     - Steps
     - Factorizations
     - Core-s
     - Core-s over ngspice
   * - 100
     - ngspice, 1 ps cap
     - 6120
     -
     - 0.21
     -
   * - 100
     - solver, fixed
     - 6115
     - 10
     - 0.58
     - 2.73
   * - 100
     - solver, adaptive, 1 ps cap
     - 6173
     - 11
     - 0.95
     - 4.41
   * - 100
     - ngspice, no cap
     - 99
     -
     - 0.03
     -
   * - 100
     - solver, adaptive, no cap
     - 336
     - 16
     - 0.08
     - 3.11
   * - 1000
     - ngspice, 1 ps cap
     - 6120
     -
     - 1.99
     -
   * - 1000
     - solver, fixed
     - 6115
     - 10
     - 1.32
     - 0.66
   * - 1000
     - solver, adaptive, 1 ps cap
     - 6173
     - 11
     - 1.75
     - 0.88
   * - 1000
     - ngspice, no cap
     - 86
     -
     - 0.07
     -
   * - 1000
     - solver, adaptive, no cap
     - 336
     - 16
     - 0.15
     - 1.98

At the same step the solver is slower than ngspice on 100 segments, where Python's cost per step dominates, and faster on 1000, where the sparse solve does. With each tool's own error control ngspice takes 3.4 to 3.9 times fewer steps. The solver's tolerance of 1e-4 V per step was not tuned for speed, and a hundredfold looser estimate still met every bound on the eight decks it was tried on.
