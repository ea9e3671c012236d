* made-up xor in the manner of the kit's xor2_1: a nor of A and B (inor), then an output stage that
* A, B and inor gate together
.SUBCKT nokit_xor A B VGND VNB VPB VPWR X
MN1 inor A VGND VNB nfet_01v8 w=0.42 l=0.15
MN2 inor B VGND VNB nfet_01v8 w=0.42 l=0.15
MP1 pmid A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP2 inor B pmid VPB pfet_01v8_hvt w=0.42 l=0.15
MN3 X inor VGND VNB nfet_01v8 w=0.65 l=0.15
MN4 X A sn VNB nfet_01v8 w=0.65 l=0.15
MN5 sn B VGND VNB nfet_01v8 w=0.65 l=0.15
MP3 X inor px VPB pfet_01v8_hvt w=1 l=0.15
MP4 px A VPWR VPB pfet_01v8_hvt w=1 l=0.15
MP5 px B VPWR VPB pfet_01v8_hvt w=1 l=0.15
.ENDS
