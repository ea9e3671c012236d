pwl with no pair
R1 in 0 1k
V1 in 0 PWL()
