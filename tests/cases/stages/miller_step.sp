* coupling of {cell} between {node} and {output}: one held at {held_v} V while the other steps once, corner {corner}
.include "{header}"
.include "{netlist}"

vpwr vpwr 0 {vdd}
vheld held 0 {held_v}
vstep stepped 0 pwl(0 0 {start_s} 0 {end_s} {vdd})
{copy}

.option klu reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {step_s} {stop_s} 0 {step_s}
wrdata step.data v(stepped) i(vheld)
.endc
.end
