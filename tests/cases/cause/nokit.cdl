* made-up CDL for the tests of parload cause
.SUBCKT nokit__inv_2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=2 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS nokit__inv_2
.SUBCKT nokit__nowidth A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 l=0.15 mult=1
.ENDS nokit__nowidth
.SUBCKT nokit__resistor A VGND VNB VPB VPWR Y
R0 Y A 100
.ENDS nokit__resistor
.SUBCKT nokit__open A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
