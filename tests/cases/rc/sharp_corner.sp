* sharp corners: a 0.1 ps rise with a knee, into a four-segment line
vsrc src 0 pwl(0 0 20p 0 20.1p 1.2 60p 1.8 600p 1.8 600.1p 0)
rdrv src drv 50
vsense drv n0 0
r1 n0 n1 200
r2 n1 n2 200
r3 n2 n3 200
r4 n3 far 200
c0 n0 0 15f
c1 n1 0 30f
c2 n2 0 30f
c3 n3 0 30f
c4 far 0 15f
.tran 1p 1.2n 0 1p
.end
