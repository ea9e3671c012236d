* NLDM table of {cell}: {arc}, corner {corner}
.include "{header}"
.include "{netlist}"

* the related pin ramps from {v_from} V to {v_to} V; ramp is its full swing and cload the
* lumped load of the point
.param ramp={first_ramp_s}
.param cload={first_load_f}
vpwr vpwr 0 {vdd}
vrelated related 0 pwl(0 {v_from} {start_s} {v_from} {{{start_s}+ramp}} {v_to})
{instance}
cload out 0 {{cload}}

* done is 1 once the ramp has ended and the output has passed nine tenths of its swing
bdone done 0 v={done}

.option klu reltol={reltol}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* the effective resistance of the edge, from its 20-80% time into the largest load at the
* smallest slew, sets the maximum step of every point
{calibration}

{runs}
.endc
.end
