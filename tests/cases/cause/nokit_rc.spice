* nokit__xor2_1, written for the tests of parload cause in the form of an RC extraction
.subckt nokit__xor2_1 A B VGND VNB VPB VPWR X
X0 X__label1xt0 mid pup__a_1_1t0 VPB__label4xt0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 pup A__label2xt0 VPWR__label5xt0 VPB__label4xt1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 mid__a_2_2t0 A__label2xt1 VGND__label6xt0 VNB__label3xt0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X__label1xt1 mid__a_2_2t1 VGND__label6xt1 VNB__label3xt1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 mid mid__a_2_2t0 12.5
R1 mid__a_2_2t0 mid__a_2_2t1 10
R2 pup pup__a_1_1t0 8
C0 mid VGND 0.2f
.ends
