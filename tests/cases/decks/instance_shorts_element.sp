instance with both ports on one node
V1 in 0 1
R1 in a 1k
Xshort a a line
.subckt line a b
R1 a b 1k
.ends
