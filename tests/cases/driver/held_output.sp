* {cell} with X held at {held_v} V, A at {a_v} V and B at {b_v} V, corner {corner}
.include "{header}"
.include "{netlist}"

vpwr vpwr 0 {vdd}
va a 0 {a_v}
vb b 0 {b_v}
vout x 0 {held_v}
xdut a b 0 0 vpwr vpwr x {cell}

.option klu reltol=1e-4
.control
op
print i(vout)
.endc
.end
