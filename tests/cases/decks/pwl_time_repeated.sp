pwl with a repeated time
V1 in 0 PWL(0 0 1n 1.8 1n 0)
R1 in 0 1k
