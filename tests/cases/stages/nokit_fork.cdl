* made-up cell whose input reaches the output stage through two internal nodes, m1 and m2, one for
* each half of the output stage
.SUBCKT nokit_fork A VGND VNB VPB VPWR X
MN1 m1 A VGND VNB nfet_01v8 w=0.65 l=0.15
MP1 m1 A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MN2 m2 A VGND VNB nfet_01v8 w=0.65 l=0.15
MP2 m2 A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MN3 X m1 VGND VNB nfet_01v8 w=1.3 l=0.15
MP3 X m2 VPWR VPB pfet_01v8_hvt w=2 l=0.15
.ENDS
