# Char stage test cases

These files are written for the tests of the char stage. The made-up cells of the `.lib` files are named after the made-up kit nokit, and its numbers are round values chosen for the tests, not taken from any kit.

| File | Content |
|------|---------|
| pin_rc.sp | An input pin of a cell charged through a known resistor by a 1 ps step and discharged by a second one, the second simulation of the pin capacitance. The fields in braces are filled in by the test. |
| one_when_cell.lib | A cell group to append to the header of `tests/cases/kitlib/good.lib`: nokit__xor2_1 with one timing group, A to X when B is low, so that the state with B high has no kit group. |
| sense_groups_cell.lib | The same cell written as the hd library writes xor2_1: two timing groups of each input without `when`, one positive_unate and one negative_unate, each with its own round values. |
| one_sense_cell.lib | sense_groups_cell.lib without the negative_unate group of A, so that the state with B high has no kit group. |
| left_out_one_corner.pending | A pending list that leaves hdll nand2_8 out at ss by the sign-off's key and hd nand2_8 out at ff by the project's key, so that hdll nand2_8 is written at tt and ff and listed at ss. |
| wrong_sense_cell.lib | sense_groups_cell.lib with the function of a nand2 (nokit__nand2_1), so that its positive_unate groups name a sense that no state of the function has. |
