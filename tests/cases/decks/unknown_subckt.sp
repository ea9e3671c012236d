instance of an undefined subckt
V1 in 0 1
X1 in out nosuch
R1 out 0 1k
