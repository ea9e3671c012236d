* linear_cell with a transistor card whose model no file defines
.subckt linear_cell A B VGND VNB VPB VPWR X
ra A X 10k
cx X VGND 20f
xbad X A VGND VNB nokit_nfet w=0.65 l=0.15
.ends
