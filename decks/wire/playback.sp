* playback of sky130_fd_sc_hdll__xor2_1 into rc lines
.include "{header}"
.include "{netlist}"

* each stage has one copy for the rising edge and one for the falling edge,
* both starting from the settled operating point
vpwr vpwr 0 {vdd}
varise arise 0 pwl(0 0 {start_ps}p 0 {end_ps}p {vdd})
vafall afall 0 pwl(0 {vdd} {start_ps}p {vdd} {end_ps}p 0)

{stages}

* klu runs these decks in half the time of the default sparse solver
.option klu reltol={reltol}
.tran {step_ps}p {stop_ps}p

{measures}

.end
