* Drivers of a small decoder: row 1 as drawn, row 0 with a device that reaches a predecode line
.subckt wakel_row_decoder ADDR1 ADDR2 ADDR3 ADDR4 WLEN WL0 WL1 WL2 VPWR VGND
X1 WL1__t1 wlb1__a_1 VGND__t2 VGND__t3 sky130_fd_pr__nfet_01v8 w=0.49 l=0.15
X2 VPWR__t4 wlb1__a_2 WL1__t5 VPWR__t6 sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
X3 WLB1 PA1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X4 WL0 wlb0 PA0 VGND sky130_fd_pr__nfet_01v8 w=0.49 l=0.15
.ends
