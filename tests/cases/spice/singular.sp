* node mid is held by capacitors only
vin in 0 pwl(0 0 1n 0 1.01n 1.8)
rdrv in drv 1k
c1 drv mid 1p
c2 mid 0 1p
.tran 1p 5n
.end
