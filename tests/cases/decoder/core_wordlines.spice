* Small core whose only coupling joins two word lines
.subckt wakel_core16x16 WL0 WL1 BL0 VPWR VGNDV
C1 WL0__n1 WL1 3e-16
R1 WL0 WL0__n1 100
.ends
