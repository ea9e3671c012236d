* output and input capacitance of {cell}, corner {corner}
.include "{header}"
.include "{netlist}"

* outputs: the held output is swept up and back down at the same rate with the inputs
* settled, and the difference of the two currents at one voltage is 2 C dv/dt;
* inputs: charge over swing of one ramp of the pin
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
