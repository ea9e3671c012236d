pwl time going back
* ramp
V1 in 0 PWL(0 0 1n 1.8
+ 0.5n 0)
R1 in 0 1k
