* made-up buffer: an inverter from A to mid, and the output inverter from mid to X
.SUBCKT nokit_buf A VGND VNB VPB VPWR X
MN1 mid A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 mid A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MN2 X mid VGND VNB nfet_01v8 w=1.3 l=0.15
MP2 X mid VPWR VPB pfet_01v8_hvt w=2 l=0.15
.ENDS
