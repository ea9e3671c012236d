* nokit_buf with its output inverter gated by A: the internal node mid drives nothing of the output stage
.subckt nokit_buf A VGND VNB VPB VPWR X
X0 mid__t1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid__t1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
X3 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
R0 mid__t1 mid 10
C1 mid VGND 1f
.ends
