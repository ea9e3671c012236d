* nokit_buf as an RC extraction names it: mid in three pieces joined by resistors
.subckt nokit_buf A VGND VNB VPB VPWR X
X0 mid__t1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid__t1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 X mid__t2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
X3 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
R0 mid__t1 mid 10
R1 mid mid__t2 10
C0 mid__t1 mid 0.1f
C1 mid VGND 1f
C2 X mid__t2 0.5f
.ends
