* capacitances of the output stage of {cell} at {node} and {output}, corner {corner}
.include "{header}"
.include "{netlist}"

* one node is swept up and back down at the same rate while the other is held, with the
* inputs settled; on the swept node the difference of the two currents at one voltage is
* 2 C dv/dt of all its capacitance, and on the held node the coupling between them
vpwr vpwr 0 {vdd}
{copies}

.option klu reltol={reltol}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {step_s} {stop_s} 0 {max_step_s}
wrdata {data} {vectors}
.endc
.end
