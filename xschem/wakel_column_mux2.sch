v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_column_mux2.sch
* 2:1 column mux onto the data lines
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -360 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 40 -330 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} 40 -300 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} 40 -270 0 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} 40 -240 0 0 {name=p5 lab=SEL0}
C {devices/iopin.sym} 40 -210 0 0 {name=p6 lab=SEL1}
C {devices/iopin.sym} 40 -180 0 0 {name=p7 lab=DL}
C {devices/iopin.sym} 40 -150 0 0 {name=p8 lab=DLB}
C {devices/iopin.sym} 40 -120 0 0 {name=p9 lab=VPWR}
C {devices/iopin.sym} 40 -90 0 0 {name=p10 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNBL0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -60 320 -30 {lab=BL0}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l_MNBL0_d lab=BL0}
N 240 0 280 0 {lab=SEL0}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_MNBL0_g lab=SEL0}
N 320 30 320 60 {lab=DL}
C {devices/lab_pin.sym} 320 60 0 1 {name=l_MNBL0_s lab=DL}
N 320 0 360 0 {lab=VGND}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_MNBL0_b lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MNBLB0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 580 -60 580 -30 {lab=BLB0}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l_MNBLB0_d lab=BLB0}
N 500 0 540 0 {lab=SEL0}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_MNBLB0_g lab=SEL0}
N 580 30 580 60 {lab=DLB}
C {devices/lab_pin.sym} 580 60 0 1 {name=l_MNBLB0_s lab=DLB}
N 580 0 620 0 {lab=VGND}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MNBLB0_b lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=MPBL0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 840 -60 840 -30 {lab=DL}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l_MPBL0_d lab=DL}
N 760 0 800 0 {lab=SELB0}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_MPBL0_g lab=SELB0}
N 840 30 840 60 {lab=BL0}
C {devices/lab_pin.sym} 840 60 0 1 {name=l_MPBL0_s lab=BL0}
N 840 0 880 0 {lab=VPWR}
C {devices/lab_pin.sym} 880 0 0 1 {name=l_MPBL0_b lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MPBLB0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1100 -60 1100 -30 {lab=DLB}
C {devices/lab_pin.sym} 1100 -60 0 1 {name=l_MPBLB0_d lab=DLB}
N 1020 0 1060 0 {lab=SELB0}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MPBLB0_g lab=SELB0}
N 1100 30 1100 60 {lab=BLB0}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l_MPBLB0_s lab=BLB0}
N 1100 0 1140 0 {lab=VPWR}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l_MPBLB0_b lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=MNSEL0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1360 -60 1360 -30 {lab=SELB0}
C {devices/lab_pin.sym} 1360 -60 0 1 {name=l_MNSEL0_d lab=SELB0}
N 1280 0 1320 0 {lab=SEL0}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l_MNSEL0_g lab=SEL0}
N 1360 30 1360 60 {lab=VGND}
C {devices/lab_pin.sym} 1360 60 0 1 {name=l_MNSEL0_s lab=VGND}
N 1360 0 1400 0 {lab=VGND}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l_MNSEL0_b lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPSEL0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1620 -60 1620 -30 {lab=VPWR}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l_MPSEL0_d lab=VPWR}
N 1540 0 1580 0 {lab=SEL0}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_MPSEL0_g lab=SEL0}
N 1620 30 1620 60 {lab=SELB0}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l_MPSEL0_s lab=SELB0}
N 1620 0 1660 0 {lab=VPWR}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l_MPSEL0_b lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNBL1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 140 320 170 {lab=BL1}
C {devices/lab_pin.sym} 320 140 0 1 {name=l_MNBL1_d lab=BL1}
N 240 200 280 200 {lab=SEL1}
C {devices/lab_pin.sym} 240 200 0 0 {name=l_MNBL1_g lab=SEL1}
N 320 230 320 260 {lab=DL}
C {devices/lab_pin.sym} 320 260 0 1 {name=l_MNBL1_s lab=DL}
N 320 200 360 200 {lab=VGND}
C {devices/lab_pin.sym} 360 200 0 1 {name=l_MNBL1_b lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=MNBLB1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 580 140 580 170 {lab=BLB1}
C {devices/lab_pin.sym} 580 140 0 1 {name=l_MNBLB1_d lab=BLB1}
N 500 200 540 200 {lab=SEL1}
C {devices/lab_pin.sym} 500 200 0 0 {name=l_MNBLB1_g lab=SEL1}
N 580 230 580 260 {lab=DLB}
C {devices/lab_pin.sym} 580 260 0 1 {name=l_MNBLB1_s lab=DLB}
N 580 200 620 200 {lab=VGND}
C {devices/lab_pin.sym} 620 200 0 1 {name=l_MNBLB1_b lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=MPBL1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 840 140 840 170 {lab=DL}
C {devices/lab_pin.sym} 840 140 0 1 {name=l_MPBL1_d lab=DL}
N 760 200 800 200 {lab=SELB1}
C {devices/lab_pin.sym} 760 200 0 0 {name=l_MPBL1_g lab=SELB1}
N 840 230 840 260 {lab=BL1}
C {devices/lab_pin.sym} 840 260 0 1 {name=l_MPBL1_s lab=BL1}
N 840 200 880 200 {lab=VPWR}
C {devices/lab_pin.sym} 880 200 0 1 {name=l_MPBL1_b lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=MPBLB1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1100 140 1100 170 {lab=DLB}
C {devices/lab_pin.sym} 1100 140 0 1 {name=l_MPBLB1_d lab=DLB}
N 1020 200 1060 200 {lab=SELB1}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_MPBLB1_g lab=SELB1}
N 1100 230 1100 260 {lab=BLB1}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l_MPBLB1_s lab=BLB1}
N 1100 200 1140 200 {lab=VPWR}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l_MPBLB1_b lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1340 200 0 0 {name=MNSEL1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1360 140 1360 170 {lab=SELB1}
C {devices/lab_pin.sym} 1360 140 0 1 {name=l_MNSEL1_d lab=SELB1}
N 1280 200 1320 200 {lab=SEL1}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l_MNSEL1_g lab=SEL1}
N 1360 230 1360 260 {lab=VGND}
C {devices/lab_pin.sym} 1360 260 0 1 {name=l_MNSEL1_s lab=VGND}
N 1360 200 1400 200 {lab=VGND}
C {devices/lab_pin.sym} 1400 200 0 1 {name=l_MNSEL1_b lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPSEL1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1620 140 1620 170 {lab=VPWR}
C {devices/lab_pin.sym} 1620 140 0 1 {name=l_MPSEL1_d lab=VPWR}
N 1540 200 1580 200 {lab=SEL1}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l_MPSEL1_g lab=SEL1}
N 1620 230 1620 260 {lab=SELB1}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l_MPSEL1_s lab=SELB1}
N 1620 200 1660 200 {lab=VPWR}
C {devices/lab_pin.sym} 1660 200 0 1 {name=l_MPSEL1_b lab=VPWR}
