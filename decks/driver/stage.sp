* output stage of {cell}: current into {output} against {node} and {output}, corner {corner}
.include "{header}"
.include "{netlist}"

* the internal node and the output are both held; the other inputs sit at their levels
vpwr vpwr 0 {vdd}
vgate gate 0 0
vout out 0 0
{copy}

.option klu reltol={reltol}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
{runs}
.endc
.end
