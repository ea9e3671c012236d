* thevenin ramp fitted to {arc} into {load_f} F
vrelated related 0 pwl({related})
vthevenin src 0 pwl({source})
rthevenin src far {resistance_ohm}
cload far 0 {load_f}
.tran {step_s} {stop_s} 0 {max_step_s}
.end
