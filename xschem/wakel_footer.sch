v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_footer.sch
* Gated-ground footer with clamp and gate driver
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {The footer nfet is drawn in fingers, which LVS merges into this one device.} 40 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -240 0 0 {name=p1 lab=STBY}
C {devices/iopin.sym} 40 -210 0 0 {name=p2 lab=VGNDV}
C {devices/iopin.sym} 40 -180 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 40 -150 0 0 {name=p4 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=MPDRV
W=4.9
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 320 -60 320 -30 {lab=VPWR}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l_MPDRV_s lab=VPWR}
N 240 0 280 0 {lab=STBY}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_MPDRV_g lab=STBY}
N 320 30 320 60 {lab=GATE}
C {devices/lab_pin.sym} 320 60 0 1 {name=l_MPDRV_d lab=GATE}
N 320 0 360 0 {lab=VPWR}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_MPDRV_b lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MNDRV
W=1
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
N 580 -60 580 -30 {lab=GATE}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l_MNDRV_d lab=GATE}
N 500 0 540 0 {lab=STBY}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_MNDRV_g lab=STBY}
N 580 30 580 60 {lab=VGND}
C {devices/lab_pin.sym} 580 60 0 1 {name=l_MNDRV_s lab=VGND}
N 580 0 620 0 {lab=VGND}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MNDRV_b lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=MNFOOT
W=60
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
N 840 -60 840 -30 {lab=VGNDV}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l_MNFOOT_d lab=VGNDV}
N 760 0 800 0 {lab=GATE}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_MNFOOT_g lab=GATE}
N 840 30 840 60 {lab=VGND}
C {devices/lab_pin.sym} 840 60 0 1 {name=l_MNFOOT_s lab=VGND}
N 840 0 880 0 {lab=VGND}
C {devices/lab_pin.sym} 880 0 0 1 {name=l_MNFOOT_b lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNCLAMP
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
N 1100 -60 1100 -30 {lab=VGNDV}
C {devices/lab_pin.sym} 1100 -60 0 1 {name=l_MNCLAMP_d lab=VGNDV}
N 1020 0 1060 0 {lab=VGNDV}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MNCLAMP_g lab=VGNDV}
N 1100 30 1100 60 {lab=VGND}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l_MNCLAMP_s lab=VGND}
N 1100 0 1140 0 {lab=VGND}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l_MNCLAMP_b lab=VGND}
