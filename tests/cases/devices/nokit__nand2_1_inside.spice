* nokit__nand2_1 with the pfet gated by A 0.4 % wider than in the CDL
.subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y__label6xt0 A__label0xt0 VPWR__label5xt0 VPB__label4xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1.004 l=0.15
X1 VPWR__label5xt1 B__label1xt0 Y__label6xt1 VPB__label4xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X2 Y__label6xt2 A__label0xt1 a_113_47__a_113_47t0 VNB__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X3 a_113_47 B__label1xt1 VGND__label2xt0 VNB__label3xt1 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Rw0 A A__label0xt0 210.5
Rw1 A A__label0xt1 140.2
Rw2 B B__label1xn0 120.0
Rw3 B__label1xn0 B__label1xt0 95.3
Rw4 B__label1xn0 B__label1xt1 88.1
Rw5 VGND VGND__label2xt0 12.4
Rw6 VNB VNB__label3xt0 1040.0
Rw7 VNB__label3xt0 VNB__label3xt1 1196.0
Rw8 VPB VPB__label4xt0 216.0
Rw9 VPB__label4xt0 VPB__label4xt1 248.6
Rw10 VPWR VPWR__label5xt0 0.6
Rw11 VPWR VPWR__label5xt1 0.6
Rw12 Y Y__label6xn0 60.0
Rw13 Y__label6xn0 Y__label6xt0 150.0
Rw14 Y__label6xn0 Y__label6xt1 150.0
Rw15 Y__label6xn0 Y__label6xt2 66.0
Rw16 a_113_47 a_113_47__a_113_47t0 50.0
Cw0 A__label0xt0 B__label1xt0 5.5e-17
Cw1 A VGND 1.2e-17
Cw2 Y__label6xn0 VGND__label2xt0 4.4e-17
Cw3 a_113_47__a_113_47t0 A__label0xt1 2.1e-18
.ends nokit__nand2_1
