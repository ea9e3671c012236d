subckt with no ends
V1 in 0 1
.subckt line a b
R1 a b 1k
