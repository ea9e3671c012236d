* driver table of {cell}: {arc}, corner {corner}
.include "{header}"
.include "{netlist}"

* the related pin ramps from {v_from} V to {v_to} V; ramp is its full swing
.param ramp={first_ramp_s}
vpwr vpwr 0 {vdd}
vrelated related 0 pwl(0 {v_from} {start_s} {v_from} {{{start_s}+ramp}} {v_to})

* one copy of the cell for each held output voltage
{copies}

.option klu reltol={reltol}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
{runs}
.endc
.end
