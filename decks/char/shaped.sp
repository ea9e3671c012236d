* shaped input of {cell}: {arc}, corner {corner}
.include "{header}"
.include "{netlist}"
.include "{buffer_netlist}"

* a fast ramp from {v_from} V to {v_to} V drives {buffer}, whose output is the related pin;
* cadd is the capacitor added there and cload the lumped load of the point
.param cadd=0
.param cload={first_load_f}
vpwr vpwr 0 {vdd}
vdrive drive 0 pwl(0 {v_from} {start_s} {v_from} {drive_end_s} {v_to})
{buffer_instance}
cadd related 0 {{cadd}}
{instance}
cload out 0 {{cload}}

* settled is 1 once the related pin is near its final rail, done once the output has passed
* nine tenths of its swing as well
bsettled settled 0 v={settled}
bdone done 0 v={done}

.option klu reltol={reltol}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* for each target transition: the related pin with no capacitor added and with the
* largest, the bisection of the added capacitor at the middle load, then every load
{control}
.endc
.end
