* toggle run: driver tables of {cell} ({arc}) at {rate_mt_s} MT/s into a lumped load, corner {corner}

* the input is not connected; it marks the edges
vrelated related 0 pwl({pwl})
* the driver tables hold the output, so the cell's own output capacitance is added here
cout drv 0 {cout_f}
* the em current, taken at the driver node
vsense drv load 0
cload load 0 {load_f}

.tran {step_s} {stop_s} 0 {max_step_s}
.end
