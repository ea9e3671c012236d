two transient cards
V1 in 0 1
R1 in 0 1k
.tran 1p 1n
.tran 1p 2n
