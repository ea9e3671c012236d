* pfet_01v8_hvt drain current, gate and drain at 0 V, source at vdd
.include "{header}"
xp d g s s sky130_fd_pr__pfet_01v8_hvt w=1 l={length}
vs s 0 {vdd}
vg g 0 0
vd d 0 0
.control
op
print i(vd)
.endc
.end
