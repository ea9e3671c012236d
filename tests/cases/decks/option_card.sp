option card
V1 in 0 1
.option reltol=1e-4
R1 in 0 1k
