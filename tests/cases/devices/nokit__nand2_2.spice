* nokit__nand2_2 in the form of a Magic RC extraction, its fingers drawn otherwise than the CDL lists them
.subckt nokit__nand2_2 A B VGND VNB VPB VPWR Y
X0 Y__label6xt0 A__label0xt0 VPWR__label5xt0 VPB__label4xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 VPWR__label5xt1 A__label0xt1 Y__label6xt1 VPB__label4xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X2 Y__label6xt1 B__label1xt0 VPWR__label5xt1 VPB__label4xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=4.54 as=0.27 ps=4.54 w=2 l=0.15
X3 Y__label6xt2 A__label0xt2 a_113_47__a_113_47t0 VNB__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.338 pd=3.12 as=0.1755 ps=1.57 w=1.3 l=0.15
X4 a_113_47 B__label1xt1 VGND__label2xt0 VNB__label3xt1 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X5 VGND__label2xt1 B__label1xt2 a_113_47__a_113_47t1 VNB__label3xt1 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
Rw0 A A__label0xn0 88.0
Rw1 A__label0xn0 A__label0xt0 210.5
Rw2 A__label0xn0 A__label0xt1 210.5
Rw3 A A__label0xt2 140.2
Rw4 B B__label1xn0 120.0
Rw5 B__label1xn0 B__label1xt0 95.3
Rw6 B__label1xn0 B__label1xt1 88.1
Rw7 B__label1xn0 B__label1xt2 88.1
Rw8 VGND VGND__label2xt0 12.4
Rw9 VGND VGND__label2xt1 12.4
Rw10 VNB VNB__label3xt0 1040.0
Rw11 VNB__label3xt0 VNB__label3xt1 1196.0
Rw12 VPB VPB__label4xt0 216.0
Rw13 VPB__label4xt0 VPB__label4xt1 248.6
Rw14 VPWR VPWR__label5xt0 0.6
Rw15 VPWR VPWR__label5xt1 0.6
Rw16 Y Y__label6xn0 60.0
Rw17 Y__label6xn0 Y__label6xt0 150.0
Rw18 Y__label6xn0 Y__label6xt1 150.0
Rw19 Y__label6xn0 Y__label6xt2 66.0
Rw20 a_113_47 a_113_47__a_113_47t0 50.0
Rw21 a_113_47__a_113_47t0 a_113_47__a_113_47t1 50.0
Cw0 A__label0xt0 B__label1xt0 5.5e-17
Cw1 Y__label6xn0 VGND__label2xt0 4.4e-17
Cw2 a_113_47__a_113_47t0 A__label0xt2 2.1e-18
.ends nokit__nand2_2
