* internal nodes of {cell}: {arc}, corner {corner}
.include "{header}"
.include "{netlist}"

vpwr vpwr 0 {vdd}
vrelated related 0 pwl(0 {v_from} {start_s} {v_from} {{{start_s}+{ramp_s}}} {v_to})
{instance}
cload out 0 {load_f}

.option klu reltol={reltol}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {step_s} {stop_s} 0 {step_s}
wrdata {data} v(related) v(out) {saved}
.endc
.end
