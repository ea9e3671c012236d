capacitor across one node
V1 in 0 1
R1 in out 1k
C1 Out out 1p
