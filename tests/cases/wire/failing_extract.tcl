# stops at an unknown command before any netlist is written
gds read structures.gds
no_such_command
puts "parload: finished 0"
quit -noprompt
