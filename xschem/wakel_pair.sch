v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_pair.sch
* Cross-coupled inverter pair of the bitcell
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 280 -80 280 0 {lab=QB}
N 280 0 280 80 {lab=QB}
N 240 0 280 0 {lab=QB}
N 320 -50 320 0 {lab=Q}
N 320 0 320 50 {lab=Q}
N 320 0 380 0 {lab=Q}
N 320 -140 320 -110 {lab=VPWR}
N 320 -80 360 -80 {lab=VPB}
N 320 80 360 80 {lab=VNB}
N 320 110 320 140 {lab=VGND}
N 540 -80 540 0 {lab=Q}
N 540 0 540 80 {lab=Q}
N 500 0 540 0 {lab=Q}
N 580 -50 580 0 {lab=QB}
N 580 0 580 50 {lab=QB}
N 580 0 640 0 {lab=QB}
N 580 -140 580 -110 {lab=VPWR}
N 580 -80 620 -80 {lab=VPB}
N 580 80 620 80 {lab=VNB}
N 580 110 580 140 {lab=VGND}
C {devices/iopin.sym} 40 -260 0 0 {name=p1 lab=Q}
C {devices/iopin.sym} 40 -230 0 0 {name=p2 lab=QB}
C {devices/iopin.sym} 40 -200 0 0 {name=p3 lab=VPWR}
C {devices/iopin.sym} 40 -170 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 40 -140 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 40 -110 0 0 {name=p6 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=MPU1
W=0.42
L=0.23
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
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MPD1
W=0.64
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
C {devices/lab_pin.sym} 240 0 0 0 {name=l11 lab=QB}
C {devices/lab_pin.sym} 380 0 0 1 {name=l12 lab=Q}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l13 lab=VPWR}
C {devices/lab_pin.sym} 360 -80 0 1 {name=l14 lab=VPB}
C {devices/lab_pin.sym} 360 80 0 1 {name=l15 lab=VNB}
C {devices/lab_pin.sym} 320 140 0 1 {name=l16 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 560 -80 0 0 {name=MPU2
W=0.42
L=0.23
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
C {sky130_fd_pr/nfet_01v8.sym} 560 80 0 0 {name=MPD2
W=0.64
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
C {devices/lab_pin.sym} 500 0 0 0 {name=l21 lab=Q}
C {devices/lab_pin.sym} 640 0 0 1 {name=l22 lab=QB}
C {devices/lab_pin.sym} 580 -140 0 1 {name=l23 lab=VPWR}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l24 lab=VPB}
C {devices/lab_pin.sym} 620 80 0 1 {name=l25 lab=VNB}
C {devices/lab_pin.sym} 580 140 0 1 {name=l26 lab=VGND}
