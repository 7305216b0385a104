v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_access.sch
* Bitline access transistor of the bitcell
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {VPWR, VGND and VPB pass through the cell unconnected} 40 -330 0 0 0.4 0.4 {}
N 320 -60 320 -30 {lab=BL}
N 320 30 320 60 {lab=Q}
N 240 0 280 0 {lab=WL}
N 320 0 360 0 {lab=VNB}
C {devices/iopin.sym} 40 -260 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 40 -230 0 0 {name=p2 lab=Q}
C {devices/iopin.sym} 40 -200 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 40 -170 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} 40 -140 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} 40 -110 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} 40 -80 0 0 {name=p7 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MAX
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
C {devices/lab_pin.sym} 320 -60 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} 320 60 0 1 {name=l2 lab=Q}
C {devices/lab_pin.sym} 240 0 0 0 {name=l3 lab=WL}
C {devices/lab_pin.sym} 360 0 0 1 {name=l4 lab=VNB}
