* driver table of {arc} at node far into {load_f} F
vrelated related 0 pwl({related})
cload far 0 {load_f}
.tran {step_s} {stop_s} 0 {max_step_s}
.end
