# Device comparison test cases

These files are written for the tests of the device comparison. Their cells are named after the made-up kit nokit, and their sizes and parasitic values are round numbers chosen for the tests, not taken from any layout. The extracted files follow the form of a Magic RC extraction, with nets split into subnodes that resistors join.

| File | Content |
|------|---------|
| nokit.cdl | The CDL of nokit__nand2_1, one transistor a line, and of nokit__nand2_2, whose fingers are given by m=, by mult= and by two lines between the same nets. |
| garbled.cdl | Two cells with one bad transistor line each: nokit__no_width lacks w= and nokit__bad_length has l=0,15. |
| nokit__nand2_1.spice | The extraction of nokit__nand2_1 that agrees with the CDL. |
| nokit__nand2_1_narrow.spice | The nfet gated by B is 0.60 um wide instead of 0.65 um. |
| nokit__nand2_1_long.spice | The pfet gated by B is 0.18 um long instead of 0.15 um. |
| nokit__nand2_1_inside.spice | The pfet gated by A is 1.004 um wide, 0.4 % over the CDL and inside the tolerance of 0.5 %. |
| nokit__nand2_1_past.spice | The pfet gated by A is 1.006 um wide, 0.6 % over the CDL and past the tolerance. |
| nokit__nand2_1_missing.spice | The pfet gated by B is left out. |
| nokit__nand2_1_extra.spice | A stray nfet of 0.42 um from Y to VGND gated by B is added. |
| nokit__nand2_1_garbled.spice | The transistor line X2, line 5 of the file, lacks l=. |
| nokit__nand2_1_nor.spice | A two-input nor under the name nokit__nand2_1, which cannot be mapped onto the nand. |
| nokit__nand2_2.spice | The extraction of nokit__nand2_2 with its fingers drawn otherwise than the CDL lists them, so that the totals agree only once they are summed on both sides. |
