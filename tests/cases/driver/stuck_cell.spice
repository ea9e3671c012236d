* slow_cell with 4 pF at the inner node: the held current settles with 20 ns, past every window
.subckt stuck_cell A B VGND VNB VPB VPWR X
ra A n 10k
cn n VGND 4p
rx n X 10k
.ends
