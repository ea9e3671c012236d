# Driver stage test cases

These decks and netlists are written for the tests of the driver stage. The made-up cell linear_cell has the ports of sky130_fd_sc_hdll__xor2_1 and no transistor, so its driver table and output capacitance are known by hand.

| File | Content |
|------|---------|
| linear_cell.spice | linear_cell: X is tied to A through 10 kohm and to VGND through 20 fF. |
| slow_cell.spice | slow_cell: A charges an inner node n (100 fF) through 10 kohm, and n drives X through 10 kohm, so a held output's current settles with a time constant of 0.5 ns. |
| stuck_cell.spice | stuck_cell: slow_cell with 4 pF at n, whose held current settles with a time constant of 20 ns, longer than any window. |
| early_cell.spice | early_cell: a behavioural source drives an inner node n = 2 A - 0.45 V, clamped to the rails, and n drives X through 10 kohm into 20 fF, so X crosses 0.9 V when A is at three eighths of its rise. |
| bad_card.spice | linear_cell with one more card, a subcircuit call to nokit_nfet, which no file defines. |
| linear_header.spice | The model header of linear_cell. It includes linear_models.spice, because the driver stage refuses a header without a model file. |
| linear_models.spice | An empty model file. |
| held_output.sp | Operating point of sky130_fd_sc_hdll__xor2_1 with A and B at fixed levels and X held by a source. The fields in braces are filled in by the test. |
| thevenin_load.sp | Solver deck: a fitted Thevenin ramp behind its resistance into a lumped load, with the input ramp at node related. |
| table_load.sp | Solver deck: the lumped load at node far, which the test drives with a driver table, and the input ramp at node related. |
