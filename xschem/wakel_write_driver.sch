v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_write_driver.sch
* Write driver of one data bit
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -240 0 0 {name=p1 lab=DIN}
C {devices/iopin.sym} 40 -210 0 0 {name=p2 lab=WE}
C {devices/iopin.sym} 40 -180 0 0 {name=p3 lab=DL}
C {devices/iopin.sym} 40 -150 0 0 {name=p4 lab=DLB}
C {devices/iopin.sym} 40 -120 0 0 {name=p5 lab=VPWR}
C {devices/iopin.sym} 40 -90 0 0 {name=p6 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPINV
W=0.84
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
N 320 -60 320 -30 {lab=VPWR}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l_MPINV_d lab=VPWR}
N 240 0 280 0 {lab=DIN}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_MPINV_g lab=DIN}
N 320 30 320 60 {lab=DINB}
C {devices/lab_pin.sym} 320 60 0 1 {name=l_MPINV_s lab=DINB}
N 320 0 360 0 {lab=VPWR}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_MPINV_b lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MNINV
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
N 580 -60 580 -30 {lab=DINB}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l_MNINV_d lab=DINB}
N 500 0 540 0 {lab=DIN}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_MNINV_g lab=DIN}
N 580 30 580 60 {lab=VGND}
C {devices/lab_pin.sym} 580 60 0 1 {name=l_MNINV_s lab=VGND}
N 580 0 620 0 {lab=VGND}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MNINV_b lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=MNWE0
W=0.84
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
N 840 -60 840 -30 {lab=DL}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l_MNWE0_d lab=DL}
N 760 0 800 0 {lab=WE}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_MNWE0_g lab=WE}
N 840 30 840 60 {lab=X1}
C {devices/lab_pin.sym} 840 60 0 1 {name=l_MNWE0_s lab=X1}
N 840 0 880 0 {lab=VGND}
C {devices/lab_pin.sym} 880 0 0 1 {name=l_MNWE0_b lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNDATA0
W=0.84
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
N 1100 -60 1100 -30 {lab=X1}
C {devices/lab_pin.sym} 1100 -60 0 1 {name=l_MNDATA0_d lab=X1}
N 1020 0 1060 0 {lab=DINB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MNDATA0_g lab=DINB}
N 1100 30 1100 60 {lab=VGND}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l_MNDATA0_s lab=VGND}
N 1100 0 1140 0 {lab=VGND}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l_MNDATA0_b lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=MNWE1
W=0.84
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
N 1360 -60 1360 -30 {lab=DLB}
C {devices/lab_pin.sym} 1360 -60 0 1 {name=l_MNWE1_d lab=DLB}
N 1280 0 1320 0 {lab=WE}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l_MNWE1_g lab=WE}
N 1360 30 1360 60 {lab=X2}
C {devices/lab_pin.sym} 1360 60 0 1 {name=l_MNWE1_s lab=X2}
N 1360 0 1400 0 {lab=VGND}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l_MNWE1_b lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNDATA1
W=0.84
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
N 1620 -60 1620 -30 {lab=X2}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l_MNDATA1_d lab=X2}
N 1540 0 1580 0 {lab=DIN}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_MNDATA1_g lab=DIN}
N 1620 30 1620 60 {lab=VGND}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l_MNDATA1_s lab=VGND}
N 1620 0 1660 0 {lab=VGND}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l_MNDATA1_b lab=VGND}
