* stand-in whose output crosses half supply before its input: a behavioural source drives n from 0 to
* 1.8 V as A runs from 0.225 V to 1.125 V (n = 2 A - 0.45, clamped to the rails), and n drives X through
* 10 kohm into 20 fF, so X crosses 0.9 V when A is 0.675 V, three eighths of the way up
.subckt early_cell A B VGND VNB VPB VPWR X
bn n VGND v = min(max(2 * v(A, VGND) - 0.45, 0), 1.8)
rn n X 10k
cx X VGND 20f
.ends
