# Char stage test cases

These files are written for the tests of the char stage. The made-up cell of `one_when_cell.lib` is named after the made-up kit nokit, and its numbers are round values chosen for the tests, not taken from any kit.

| File | Content |
|------|---------|
| pin_rc.sp | An input pin of a cell charged through a known resistor by a 1 ps step and discharged by a second one, the second simulation of the pin capacitance. The fields in braces are filled in by the test. |
| one_when_cell.lib | A cell group to append to the header of `tests/cases/kitlib/good.lib`: nokit__xor2_1 with one timing group, A to X when B is low, so that the state with B high has no kit group. |
