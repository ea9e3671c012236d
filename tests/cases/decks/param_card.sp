parameter card
.param rval=1k
V1 in 0 1
R1 in 0 1k
