ends with no subckt
V1 in 0 1
R1 in 0 1k
.ends line
