* Small core with coupling between word lines, bit lines and rails
.subckt wakel_core16x16 WL0 WL1 BL0 VPWR VGNDV
C1 WL0__n1 BL0__n2 1e-15
C2 BL0__n2 VGNDV__n3 2e-15
C3 WL0__n1 WL1 3e-16
C4 q0_0__n5 VPWR 4e-16
R1 WL0 WL0__n1 100
.ends
