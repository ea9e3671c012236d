zero resistor
V1 in 0 1
R1 in 0 0
