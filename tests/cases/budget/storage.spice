* Storage nets of a 2x2 core, two of them with extracted pieces
.subckt wakel_core16x16 BL0 BLB0 BL1 BLB1 WL0 WL1 VPWR VGNDV VPB VNB
X0 q0_0__a3 qb0_0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.23
R1 q0_0 q0_0__a3 12.5
X2 BL1 WL0 q0_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C3 qb0_1 VGNDV 1e-16
X4 q1_0 qb1_0 VGNDV VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X5 q1_1 qb1_1__b7 VGNDV VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
R6 qb1_1 qb1_1__b7 8.0
.ends
