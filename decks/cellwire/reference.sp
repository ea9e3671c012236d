* cellwire reference: {cell} ({case}) driving {line_name}, corner {corner}
.include "{header}"
.include "{netlist}"
.include "{line}"

vpwr vpwr 0 {vdd}
vrelated related 0 pwl({pwl})
{cell_card}
* the line's em current, taken at the driver node
vsense drv in 0
x{line_name} in far {line_name}
{load}

.option klu
.tran {step_s} {stop_s} 0 {max_step_s}
.end
