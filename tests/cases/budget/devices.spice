* Devices in a flat and a placed subcell
.subckt inner A B VPWR VGND
X0 A B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 A B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
M2 B A VGND VGND nfet_01v8 w=0.42 l=0.15
.ends

.subckt top A B VPWR VGND
X0 A B VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1 w=0.42 l=0.15
X1 B A VPWR
+ VPWR sky130_fd_pr__pfet_01v8 m=2 w=0.42 l=0.15
M2 A B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 A B VPWR VGND inner
X4 B A VPWR VGND inner mult=2
R5 A B 100
C6 A VGND 1e-15
.ends

.subckt resistive A B
XR1 A B sky130_fd_pr__res_generic_po w=0.33 l=1
.ends

.subckt empty A B
R1 A B 100
.ends

.subckt fractional A B VGND
X1 A B VGND VGND sky130_fd_pr__nfet_01v8 m=0.5 w=0.42 l=0.15
.ends
