* linear stand-in whose output current follows a slow inner node: A charges n through 10 kohm, n holds
* 100 fF and drives X through 10 kohm, so the held current settles with 0.5 ns
.subckt slow_cell A B VGND VNB VPB VPWR X
ra A n 10k
cn n VGND 100f
rx n X 10k
.ends
