* a bipolar transistor with no model
vin in 0 pwl(0 0 1n 0 1.01n 1.8)
rdrv in drv 1k
q1 drv in 0 nomodel
c1 drv 0 1p
.tran 1p 5n
.end
