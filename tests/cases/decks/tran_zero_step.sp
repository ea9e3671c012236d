transient with a zero step
V1 in 0 1
R1 in 0 1k
.tran 0 1n
