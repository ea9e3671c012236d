* a measurement whose target is never reached
vin in 0 pwl(0 0 1n 0 1.01n 1.8)
rdrv in out 1k
c1 out 0 1p
.tran 1p 2n
.meas tran late trig v(in) val=0.9 rise=1 targ v(out) val=1.7 rise=1
.end
