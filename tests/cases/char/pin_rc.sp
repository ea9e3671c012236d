* input pin {pin} of {cell} charged through a known resistor, corner {corner}
.include "{header}"
.include "{netlist}"

* a 1 ps step through {ohm} ohm into the pin, the other inputs at their levels and the
* output unloaded
vpwr vpwr 0 {vdd}
vstep step 0 pwl(0 0 20p 0 21p {vdd})
rdrive step pin {ohm}
{instance}

.option klu reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 0.1p 3n 0 0.5p
wrdata pin_rc.data v(pin)
.endc
.end
