transient with a zero maximum step
V1 in 0 1
R1 in 0 1k
.tran 1p 1n 0 0
