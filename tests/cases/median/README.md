# Kit median test cases

These files are written by hand for the tests of the per-cell kit median (src/parload/char/median.py). Each folder stands for a sign-off output folder such as build/signoff/parload: a report.json and models/reference.CORNER.csv in the sign-off's layout. Their numbers are round values chosen so that every error and median can be worked out by hand, not values from a run. The cells are sky130_fd_sc_hdll__nand2_8, sky130_fd_sc_hdll__xor2_1 and sky130_fd_sc_hd__nand2_8; errors below are 100 |own - kit| / |kit|, in the order of the file.

| File | Content |
|------|---------|
| three/models/reference.tt.csv | hdll nand2_8 2, 4, 2.5, 6.25% (median 3.25); hdll xor2_1 5, 6, 5% (median 5); hd nand2_8 1, 3, 2, 8, 1% (median 2). Library median 3.5%. 30 ps against 32 and 27 ps against 25 give errors that differ when taken against own. |
| three/models/reference.ss.csv | hdll nand2_8 6, 4, 3, 1% (worst first, median 3.5); hdll xor2_1 9.5, 10.1, 14% (median 10.1, over the bound); hd nand2_8 5, 10, 20% (median exactly 10: 45.43 ps against 41.3). Library median 7.75%. |
| three/models/reference.ff.csv | hdll nand2_8 1, 2, 3% (worst last, median 2); hdll xor2_1 8, 2, 4, 8, 6% (median 6, two entries tie at 8%: cell_rise 1 0 first, cell_fall 0 0 later); hd nand2_8 2, 2, 5, 7% (median 3.5). Library median 3.5%. |
| three/report.json | The sign-off's figures of three: 3.5, 7.75 and 3.5%. |
| left_out/models/reference.ss.csv | three's ss file with hdll xor2_1 left out: library median 5% (1, 3, 4, 5, 6, 10, 20). |
| left_out/report.json | The ss figure, 5%. |
| left_out/pending | The row that leaves hdll xor2_1 out at ss. |
| mismatch/models/reference.tt.csv | three's tt file (library median 3.5%). |
| mismatch/report.json | A tt figure of 3.51%, 0.01 points from the csv. |
| missing_corner/models/reference.tt.csv | three's tt file. |
| missing_corner/models/reference.ss.csv | left_out's ss file; there is no ff file. |
| missing_corner/report.json | The tt and ff figures; there is no ss figure. |
| plain/models/reference.tt.csv | three's tt file. |
| plain/report.json | The tt extracted figure, 3.5%, and a tt plain figure beside it. |
| constraints.csv | sky130_fd_sc_hdll__dfrtp_2: CLK to Q delays and slew of 1, 4 and 2%, with setup entries of 50 and 40% between them. |
| constraints_only.csv | The setup entries of constraints.csv and a hold entry of 10%, with no delay or slew. |
| bad/garbled.csv | Line 3 lacks its kit_ps field. |
| bad/bad_number.csv | Line 2 has kit_ps 24.0561ps. |
| bad/missing_column.csv | Header and rows without the timing_type column. |
| bad/zero_kit.csv | Line 4 has kit_ps 0. |
| bad/bad_table.csv | Line 2 names the table output_current_fall. |
| bad/header_only.csv | The header and no rows. |
| bad/empty.csv | An empty file. |
