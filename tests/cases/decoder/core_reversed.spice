* Two-row core whose row 1 comes first in the netlist
.subckt wakel_core16x16 BL0 BLB0 BL1 BLB1 WL0 WL1 VPWR VGNDV VPB VNB
X4 bl1__label2xt0 WL1__label8xt5
+ q1_1__label9xt0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 bl0__label1xt0 WL0__label3xt0 q0_0__label5xt0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 q0_1__label6xt0 WL0__label3xt3 bl1__label2xt1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 blb1__label4xt0 WL0__label3xt2 qb0_1__label7xt0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 q1_0 q1_1 VGNDV VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Rw1 WL0 WL0__label3xt3 120.5
Rw2 WL1 WL1__label8xt5 118.0
.ends
