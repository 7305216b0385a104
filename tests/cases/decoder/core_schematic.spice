* Two-row core without wire resistance
.subckt wakel_core16x16 BL0 BLB0 BL1 BLB1 WL0 WL1 VPWR VGNDV VPB VNB
x00 BL0 BLB0 WL0 VPWR VGNDV VPB VNB wakel_bitcell
x01 BL1 BLB1 WL0 VPWR VGNDV VPB VNB wakel_bitcell
x10 BL0 BLB0 WL1 VPWR VGNDV VPB VNB wakel_bitcell
x11 BL1 BLB1 WL1 VPWR VGNDV VPB VNB wakel_bitcell
.ends
