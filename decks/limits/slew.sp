* slew-limited load of {cell}, corner {corner}, round {round}
.include "{header}"
.include "{netlist}"

* one copy of the cell for each load this round tries, its related pin driven by a full-swing
* ramp of the largest grid slew and its output into the lumped load
vpwr vpwr 0 {vdd}
{copies}

* done is 1 once every ramp has reached its rail and every output has passed nine tenths of
* its swing
bdone done 0 v={done}

.option klu reltol={reltol}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
stop when v(done) > 0.5
tran {step_s} {stop_s} 0 {step_s}
wrdata {data} {vectors}
.endc
.end
