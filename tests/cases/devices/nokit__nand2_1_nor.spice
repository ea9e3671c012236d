* a two-input nor extracted under the name nokit__nand2_1
.subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR__label5xt0 A__label0xt0 a_109_297__a_109_297t0 VPB__label4xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.105 ps=1.21 w=1 l=0.15
X1 a_109_297 B__label1xt0 Y__label6xt0 VPB__label4xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.105 pd=1.21 as=0.26 ps=2.52 w=1 l=0.15
X2 Y__label6xt1 A__label0xt1 VGND__label2xt0 VNB__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X3 VGND__label2xt1 B__label1xt1 Y__label6xt1 VNB__label3xt1 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Rw0 A A__label0xt0 210.5
Rw1 A A__label0xt1 140.2
Rw2 B B__label1xt0 120.0
Rw3 B B__label1xt1 95.3
Rw4 VGND VGND__label2xt0 12.4
Rw5 VGND VGND__label2xt1 12.4
Rw6 VNB VNB__label3xt0 1040.0
Rw7 VNB__label3xt0 VNB__label3xt1 1196.0
Rw8 VPB VPB__label4xt0 216.0
Rw9 VPB__label4xt0 VPB__label4xt1 248.6
Rw10 VPWR VPWR__label5xt0 0.6
Rw11 Y Y__label6xt0 150.0
Rw12 Y Y__label6xt1 66.0
Rw13 a_109_297 a_109_297__a_109_297t0 50.0
Cw0 A__label0xt0 B__label1xt0 5.5e-17
Cw1 Y VGND 4.4e-17
.ends nokit__nand2_1
