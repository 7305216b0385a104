* Word-line networks of a small extracted core
.subckt wakel_core16x16 WL0 WL1 WL2 BL0 VPWR VGNDV
R1 WL0 WL0__n1 100.0
R2 WL0__n1 WL0__t2 200.0
R3 WL0__n1 WL0__t3 300.0
C1 WL0__n1 VGNDV 1e-15
C2 WL0__t2 BL0 2e-15
C3 BL0 WL0__t2 1e-15
C4 WL0__t2 WL0__t3 5e-15
X1 BL0 WL0__t2 q0 VGNDV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 q1 WL0__t3 BL0 VGNDV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R8 WL1 WL1__n1 100.0
R9 WL1__n1 BL0 50.0
C9 WL2 VGNDV 1e-15
.ends
