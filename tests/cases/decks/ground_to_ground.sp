resistor from gnd to 0
V1 in 0 1
R1 in 0 1k
R2 gnd 0 1k
