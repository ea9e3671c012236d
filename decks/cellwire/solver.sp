* cellwire solver: driver tables of {cell} ({case}) into {line_name}, corner {corner}
.include {line}

* the input is not connected; it gives the delay its start
vrelated related 0 pwl({pwl})
* the driver tables hold the output, so the cell's own output capacitance is added here
cout drv 0 {cout_f}
{stage}
vsense drv in 0
x{line_name} in far {line_name}
{load}

.tran {step_s} {stop_s} 0 {max_step_s}
.end
