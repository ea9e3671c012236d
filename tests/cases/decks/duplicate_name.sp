two resistors named r1
V1 in 0 1
R1 in out 1k
r1 out 0 1k
