instance with one node too many
V1 in 0 1
X1 in out far line
.subckt line a b
R1 a b 1k
.ends
