* stiff line: eight 100 ohm segments of 20 fF, one node with 10 aF
vsrc src 0 pwl(0 0 20p 0 40p 1.8 1.04n 1.8 1.06n 0)
rdrv src drv 200
vsense drv n0 0
r1 n0 n1 100
r2 n1 n2 100
r3 n2 n3 100
r4 n3 n4 100
r5 n4 n5 100
r6 n5 n6 100
r7 n6 n7 100
r8 n7 far 100
c0 n0 0 10f
c1 n1 0 20f
c2 n2 0 20f
c3 n3 0 20f
* the tiny one: 1 fs against 2 ps at its neighbours
c4 n4 0 0.01f
c5 n5 0 20f
c6 n6 0 20f
c7 n7 0 20f
c8 far 0 10f
.tran 1p 2.2n 0 1p
.end
