* one rc section behind a 1 kohm driver, 10 ps step at 1 ns, tau = 2 ns
vin in 0 pwl(0 0 1n 0 1.01n 1.8)
rdrv in drv 1k
vsense drv line 0
xline line rcline

.subckt rcline a
r1 a n1 1k
c1 n1 0 1p
.ends rcline

.tran 1p 20n
.end
