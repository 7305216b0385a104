* One cell of a core, named as the extractor names its pieces
X1 q0_0__p1 WL0__p1 BL0__p1 VNB__p1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 BLB0__p1 WL0__p2 qb0_0__p1 VNB__p1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 VGNDV__p1 qb0_0__p2 q0_0__p1 VNB__p2 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X4 qb0_0__p1 q0_0__p2 VGNDV__p2 VNB__p2 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X5 q0_0__p2 qb0_0__p2 VPWR__p1 VPB__p1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.23
X6 VPWR__p1 q0_0__p1 qb0_0__p1 VPB__p1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.23
X7 q0_1__p1 WL0__p3 BL1__p1 VNB__p1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R1 q0_0 q0_0__p1 10
R2 q0_0 q0_0__p2 10
R3 qb0_0 qb0_0__p1 10
R4 qb0_0 qb0_0__p2 10
R5 VGNDV__p1 VGNDV__p2 5
C1 q0_0__p1 qb0_0__p1 1e-17
