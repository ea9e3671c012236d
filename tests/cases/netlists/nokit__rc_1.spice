* nokit__rc_1: an RC network for the netlist reader tests
.subckt nokit__rc_1 A VGND VNB VPB VPWR Y
R0 A a_1 120.5
C0 a_1 VGND 0.8f
R1 a_1 Y 64.25
C1 Y VGND 1.25f
.ends

.subckt nokit__c_1 A Y VGND
C0 A VGND 0.8f
C1 Y VGND 1.25f
.ends
