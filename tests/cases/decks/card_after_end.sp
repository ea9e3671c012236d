card after end
V1 in 0 1
R1 in 0 1k
.end
R2 in 0 1k
