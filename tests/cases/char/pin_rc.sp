* input pin {pin} of {cell} charged and discharged through a known resistor, corner {corner}
.include "{header}"
.include "{netlist}"

* a 1 ps step up at 20 ps and down at 2 ns through {ohm} ohm into the pin, the other inputs at
* their levels and the output unloaded
vpwr vpwr 0 {vdd}
vstep step 0 pwl(0 0 20p 0 21p {vdd} 2n {vdd} 2.001n 0)
rdrive step pin {ohm}
{instance}

.option klu reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 0.1p 4n 0 0.5p
wrdata pin_rc.data v(pin)
.endc
.end
