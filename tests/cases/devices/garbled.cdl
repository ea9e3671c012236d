* nokit cells with a garbled transistor line each

.SUBCKT nokit__no_width A VGND VNB VPB VPWR Y
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
MMN0 Y A VGND VNB nfet_01v8 m=1 l=0.15 mult=1
.ENDS nokit__no_width

.SUBCKT nokit__bad_length A VGND VNB VPB VPWR Y
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0,15 mult=1
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS nokit__bad_length
