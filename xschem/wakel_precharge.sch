v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_precharge.sch
* Bit-line precharge and equaliser on PCHB
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -180 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 40 -150 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 40 -120 0 0 {name=p3 lab=PCHB}
C {devices/iopin.sym} 40 -90 0 0 {name=p4 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPBL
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
C {devices/lab_pin.sym} 320 -60 0 1 {name=l_MPBL_d lab=VPWR}
N 240 0 280 0 {lab=PCHB}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_MPBL_g lab=PCHB}
N 320 30 320 60 {lab=BL}
C {devices/lab_pin.sym} 320 60 0 1 {name=l_MPBL_s lab=BL}
N 320 0 360 0 {lab=VPWR}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_MPBL_b lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPEQ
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
N 580 -60 580 -30 {lab=BLB}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l_MPEQ_d lab=BLB}
N 500 0 540 0 {lab=PCHB}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_MPEQ_g lab=PCHB}
N 580 30 580 60 {lab=BL}
C {devices/lab_pin.sym} 580 60 0 1 {name=l_MPEQ_s lab=BL}
N 580 0 620 0 {lab=VPWR}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MPEQ_b lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=MPBLB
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
N 840 -60 840 -30 {lab=VPWR}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l_MPBLB_d lab=VPWR}
N 760 0 800 0 {lab=PCHB}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_MPBLB_g lab=PCHB}
N 840 30 840 60 {lab=BLB}
C {devices/lab_pin.sym} 840 60 0 1 {name=l_MPBLB_s lab=BLB}
N 840 0 880 0 {lab=VPWR}
C {devices/lab_pin.sym} 880 0 0 1 {name=l_MPBLB_b lab=VPWR}
