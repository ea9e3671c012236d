RC line with every card of the reader's subset
* ramp up and back down through a near-ideal driver
VDrive src 0 DC 0 PWL(0 0 100p 1.8 ; rising edge
* the falling edge follows on a continuation line
+ 2n 1.8 2.1n 0)
Rdrv src in 1m
XLine in mid line
Xtail mid far line
Cmid mid 0 10pF
Vref ref GND 1.8
Rbleed far ref 2.5MEG
Iload 0 far PWL 0 5u, 1n 10u, 2n 10u
.include "parts/load.sp"

.subckt line a b
R1 a n5 1kOhm
C1 n5 gnd 2f
R2 n5 b 40mil
.ends line

.tran 1p 3n 0.5n 10p
.end
