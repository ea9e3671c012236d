pwl with an odd count of numbers
V1 in 0 PWL(0 0 1n)
R1 in 0 1k
