# Stage-count test cases

Made-up cells for the tests of the stage-count rule and of the netlist that joins an internal node into one port (tests/test_stages.py). The transistor sizes are plain values; none of these cells is simulated.

| File | Content |
|------|---------|
| nokit_buf.cdl | nokit_buf as a CDL: an inverter from A to mid and an output inverter from mid to X. Its arc is two-stage, with mid as the internal node. |
| nokit_buf_rc.spice | nokit_buf as an RC extraction writes it: mid in the pieces mid__t1, mid and mid__t2, joined by two resistors, with a capacitor between two pieces and one from a piece to X. |
| nokit_buf_gated.spice | nokit_buf's extraction with the output inverter gated by A, so that no internal node drives the output stage. |
| nokit_nand.cdl | A two-input nand, whose output stack A and B gate. Both arcs are single-stage. |
| nokit_xor.cdl | An xor in the manner of the kit's xor2_1: a nor of A and B, and an output stage that A, B and the nor node gate together. Both arcs are single-stage. |
| nokit_fork.cdl | A cell whose input reaches the output stage through two internal nodes, which the two-stage model does not take. |
| miller_step.sp | ngspice deck template: the cell with its internal node held at one rail while a source steps the output once from ground to the supply. The fields in braces are filled in by the test. |
