* one rc section of tau = 1 ns, measured at 5 ns in batch mode
vin in 0 pwl(0 0 1n 0 1.01n 1.8)
rdrv in out 1k
c1 out 0 1p
.tran 1p 5n
.meas tran settled find v(out) at=5n
.end
