* linear stand-in with the ports of sky130_fd_sc_hdll__xor2_1: X follows A through 10 kohm and holds 20 fF
.subckt linear_cell A B VGND VNB VPB VPWR X
ra A X 10k
cx X VGND 20f
.ends
