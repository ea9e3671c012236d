# Kit Liberty test cases

These Liberty files are written for the tests of the kit Liberty reader. Their library and cells are named after the made-up kit nokit, and their numbers are round values chosen for the tests, not taken from any kit.

| File | Content |
|------|---------|
| good.lib | A complete header and two cells (nokit__inv_1 and nokit__xor2_1). The xor2_1 arcs from B differ in index_1 between their two when states. xor2_1 has three pg_pins, not in alphabetical order, and its output X names its related power and ground pins. |
| missing_threshold.lib | The header without slew_upper_threshold_pct_fall, and nokit__inv_1. |
| threshold_21.lib | The header with slew_lower_threshold_pct_rise at 21, and nokit__inv_1. |
| garbled.lib | The header and nokit__inv_1, whose area line (line 48) has no colon. |

Every file except good.lib differs from it in exactly one place, apart from leaving out nokit__xor2_1. Further faults are made by the tests from good.lib by text substitution.
