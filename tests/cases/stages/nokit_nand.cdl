* made-up two-input nand: A and B gate the output stack, so both arcs are single-stage
.SUBCKT nokit_nand A B VGND VNB VPB VPWR Y
MN1 Y A sn VNB nfet_01v8 w=0.65 l=0.15
MN2 sn B VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MP2 Y B VPWR VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
