mosfet card
V1 in 0 1
R1 in 0 1k
M1 out in 0 0 nfet
