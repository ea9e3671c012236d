* rc line driven by a ramp through a series resistor
.include {line}
vsrc src 0 pwl({pwl})
rdrv src drv {driver_ohm}
* the line's em current, taken at the driver node
vsense drv in 0
x{name} in far {name}
{load}
.tran {step_s} {stop_s} 0 {step_s}
.end
