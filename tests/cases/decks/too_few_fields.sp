resistor with no value
V1 in 0 1
R1 in out
C1 out 0 1p
