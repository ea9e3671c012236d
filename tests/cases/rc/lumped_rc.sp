* lumped rc: 1 kohm into 100 fF through the sense source
vsrc src 0 pwl(0 0 20p 0 40p 1.8 1.04n 1.8 1.06n 0)
rdrv src drv 1k
vsense drv far 0
cfar far 0 100f
.tran 1p 2.2n 0 1p
.end
