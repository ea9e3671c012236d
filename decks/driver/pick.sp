* side-state picks of {cell}, corner {corner}
.include "{header}"
.include "{netlist}"

* every sensitizing state of every arc, one copy an input edge and slew, each into
* the middle load of its arc's kit index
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
