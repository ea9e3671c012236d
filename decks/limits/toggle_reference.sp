* toggle reference: {cell} ({arc}) at {rate_mt_s} MT/s into a lumped load, corner {corner}
.include "{header}"
.include "{netlist}"

vpwr vpwr 0 {vdd}
vrelated related 0 pwl({pwl})
{cell_card}
* the em current, taken at the driver node
vsense drv load 0
cload load 0 {load_f}

.option klu reltol={reltol}
.tran {step_s} {stop_s} 0 {max_step_s}
.end
