source inside a subckt
X1 in out line
.subckt line a b
R1 a b 1k
V1 a 0 1
.ends line
