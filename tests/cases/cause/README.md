# Cause study test cases

These files are written by hand for the tests of the cause study (src/parload/char/cause.py). The cells are named after the made-up kit nokit, and their sizes are round values, not a kit's cells.

| File | Content |
|------|---------|
| nokit.cdl | A CDL in the kit's form: nokit__inv_2 with a two-fold nfet (m=1, mult=2) and a pfet, each with stress and area entries and a continuation line; nokit__nowidth, whose nfet has no w; nokit__resistor, whose only device is a resistor; nokit__open, with no .ENDS. |
| nokit_rc.spice | An extraction in the form that `signoff extract` writes: the internal net mid in three pieces joined by resistors, gate of X0 at the piece mid and of X3 at mid__a_2_2t1; the net pup in two pieces, on no gate. |
