v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_column_mux4.sch
* 4:1 column mux onto the data lines
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -540 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 40 -510 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} 40 -480 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} 40 -450 0 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} 40 -420 0 0 {name=p5 lab=BL2}
C {devices/iopin.sym} 40 -390 0 0 {name=p6 lab=BLB2}
C {devices/iopin.sym} 40 -360 0 0 {name=p7 lab=BL3}
C {devices/iopin.sym} 40 -330 0 0 {name=p8 lab=BLB3}
C {devices/iopin.sym} 40 -300 0 0 {name=p9 lab=SEL0}
C {devices/iopin.sym} 40 -270 0 0 {name=p10 lab=SEL1}
C {devices/iopin.sym} 40 -240 0 0 {name=p11 lab=SEL2}
C {devices/iopin.sym} 40 -210 0 0 {name=p12 lab=SEL3}
C {devices/iopin.sym} 40 -180 0 0 {name=p13 lab=DL}
C {devices/iopin.sym} 40 -150 0 0 {name=p14 lab=DLB}
C {devices/iopin.sym} 40 -120 0 0 {name=p15 lab=VPWR}
C {devices/iopin.sym} 40 -90 0 0 {name=p16 lab=VGND}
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
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNBL2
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
N 320 340 320 370 {lab=BL2}
C {devices/lab_pin.sym} 320 340 0 1 {name=l_MNBL2_d lab=BL2}
N 240 400 280 400 {lab=SEL2}
C {devices/lab_pin.sym} 240 400 0 0 {name=l_MNBL2_g lab=SEL2}
N 320 430 320 460 {lab=DL}
C {devices/lab_pin.sym} 320 460 0 1 {name=l_MNBL2_s lab=DL}
N 320 400 360 400 {lab=VGND}
C {devices/lab_pin.sym} 360 400 0 1 {name=l_MNBL2_b lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 0 {name=MNBLB2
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
N 580 340 580 370 {lab=BLB2}
C {devices/lab_pin.sym} 580 340 0 1 {name=l_MNBLB2_d lab=BLB2}
N 500 400 540 400 {lab=SEL2}
C {devices/lab_pin.sym} 500 400 0 0 {name=l_MNBLB2_g lab=SEL2}
N 580 430 580 460 {lab=DLB}
C {devices/lab_pin.sym} 580 460 0 1 {name=l_MNBLB2_s lab=DLB}
N 580 400 620 400 {lab=VGND}
C {devices/lab_pin.sym} 620 400 0 1 {name=l_MNBLB2_b lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 820 400 0 0 {name=MPBL2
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
N 840 340 840 370 {lab=DL}
C {devices/lab_pin.sym} 840 340 0 1 {name=l_MPBL2_d lab=DL}
N 760 400 800 400 {lab=SELB2}
C {devices/lab_pin.sym} 760 400 0 0 {name=l_MPBL2_g lab=SELB2}
N 840 430 840 460 {lab=BL2}
C {devices/lab_pin.sym} 840 460 0 1 {name=l_MPBL2_s lab=BL2}
N 840 400 880 400 {lab=VPWR}
C {devices/lab_pin.sym} 880 400 0 1 {name=l_MPBL2_b lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 0 {name=MPBLB2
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
N 1100 340 1100 370 {lab=DLB}
C {devices/lab_pin.sym} 1100 340 0 1 {name=l_MPBLB2_d lab=DLB}
N 1020 400 1060 400 {lab=SELB2}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l_MPBLB2_g lab=SELB2}
N 1100 430 1100 460 {lab=BLB2}
C {devices/lab_pin.sym} 1100 460 0 1 {name=l_MPBLB2_s lab=BLB2}
N 1100 400 1140 400 {lab=VPWR}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l_MPBLB2_b lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1340 400 0 0 {name=MNSEL2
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
N 1360 340 1360 370 {lab=SELB2}
C {devices/lab_pin.sym} 1360 340 0 1 {name=l_MNSEL2_d lab=SELB2}
N 1280 400 1320 400 {lab=SEL2}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l_MNSEL2_g lab=SEL2}
N 1360 430 1360 460 {lab=VGND}
C {devices/lab_pin.sym} 1360 460 0 1 {name=l_MNSEL2_s lab=VGND}
N 1360 400 1400 400 {lab=VGND}
C {devices/lab_pin.sym} 1400 400 0 1 {name=l_MNSEL2_b lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPSEL2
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
N 1620 340 1620 370 {lab=VPWR}
C {devices/lab_pin.sym} 1620 340 0 1 {name=l_MPSEL2_d lab=VPWR}
N 1540 400 1580 400 {lab=SEL2}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l_MPSEL2_g lab=SEL2}
N 1620 430 1620 460 {lab=SELB2}
C {devices/lab_pin.sym} 1620 460 0 1 {name=l_MPSEL2_s lab=SELB2}
N 1620 400 1660 400 {lab=VPWR}
C {devices/lab_pin.sym} 1660 400 0 1 {name=l_MPSEL2_b lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNBL3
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
N 320 540 320 570 {lab=BL3}
C {devices/lab_pin.sym} 320 540 0 1 {name=l_MNBL3_d lab=BL3}
N 240 600 280 600 {lab=SEL3}
C {devices/lab_pin.sym} 240 600 0 0 {name=l_MNBL3_g lab=SEL3}
N 320 630 320 660 {lab=DL}
C {devices/lab_pin.sym} 320 660 0 1 {name=l_MNBL3_s lab=DL}
N 320 600 360 600 {lab=VGND}
C {devices/lab_pin.sym} 360 600 0 1 {name=l_MNBL3_b lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=MNBLB3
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
N 580 540 580 570 {lab=BLB3}
C {devices/lab_pin.sym} 580 540 0 1 {name=l_MNBLB3_d lab=BLB3}
N 500 600 540 600 {lab=SEL3}
C {devices/lab_pin.sym} 500 600 0 0 {name=l_MNBLB3_g lab=SEL3}
N 580 630 580 660 {lab=DLB}
C {devices/lab_pin.sym} 580 660 0 1 {name=l_MNBLB3_s lab=DLB}
N 580 600 620 600 {lab=VGND}
C {devices/lab_pin.sym} 620 600 0 1 {name=l_MNBLB3_b lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 820 600 0 0 {name=MPBL3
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
N 840 540 840 570 {lab=DL}
C {devices/lab_pin.sym} 840 540 0 1 {name=l_MPBL3_d lab=DL}
N 760 600 800 600 {lab=SELB3}
C {devices/lab_pin.sym} 760 600 0 0 {name=l_MPBL3_g lab=SELB3}
N 840 630 840 660 {lab=BL3}
C {devices/lab_pin.sym} 840 660 0 1 {name=l_MPBL3_s lab=BL3}
N 840 600 880 600 {lab=VPWR}
C {devices/lab_pin.sym} 880 600 0 1 {name=l_MPBL3_b lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 1080 600 0 0 {name=MPBLB3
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
N 1100 540 1100 570 {lab=DLB}
C {devices/lab_pin.sym} 1100 540 0 1 {name=l_MPBLB3_d lab=DLB}
N 1020 600 1060 600 {lab=SELB3}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l_MPBLB3_g lab=SELB3}
N 1100 630 1100 660 {lab=BLB3}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l_MPBLB3_s lab=BLB3}
N 1100 600 1140 600 {lab=VPWR}
C {devices/lab_pin.sym} 1140 600 0 1 {name=l_MPBLB3_b lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1340 600 0 0 {name=MNSEL3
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
N 1360 540 1360 570 {lab=SELB3}
C {devices/lab_pin.sym} 1360 540 0 1 {name=l_MNSEL3_d lab=SELB3}
N 1280 600 1320 600 {lab=SEL3}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l_MNSEL3_g lab=SEL3}
N 1360 630 1360 660 {lab=VGND}
C {devices/lab_pin.sym} 1360 660 0 1 {name=l_MNSEL3_s lab=VGND}
N 1360 600 1400 600 {lab=VGND}
C {devices/lab_pin.sym} 1400 600 0 1 {name=l_MNSEL3_b lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPSEL3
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
N 1620 540 1620 570 {lab=VPWR}
C {devices/lab_pin.sym} 1620 540 0 1 {name=l_MPSEL3_d lab=VPWR}
N 1540 600 1580 600 {lab=SEL3}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l_MPSEL3_g lab=SEL3}
N 1620 630 1620 660 {lab=SELB3}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l_MPSEL3_s lab=SELB3}
N 1620 600 1660 600 {lab=VPWR}
C {devices/lab_pin.sym} 1660 600 0 1 {name=l_MPSEL3_b lab=VPWR}
