resistor with a multiplier
V1 in 0 1
R1 in 0 1k m=2
