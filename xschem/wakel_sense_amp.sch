v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_sense_amp.sch
* Latch sense amplifier with data-line precharge
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 220 -380 220 -350 {lab=VPWR}
N 220 -290 220 -260 {lab=DL}
N 140 -320 180 -320 {lab=PCHB}
N 220 -320 260 -320 {lab=VPWR}
N 420 -380 420 -350 {lab=VPWR}
N 420 -290 420 -260 {lab=DLB}
N 340 -320 380 -320 {lab=PCHB}
N 420 -320 460 -320 {lab=VPWR}
N 620 -380 620 -350 {lab=DL}
N 620 -290 620 -260 {lab=DLB}
N 540 -320 580 -320 {lab=PCHB}
N 620 -320 660 -320 {lab=VPWR}
N 220 -160 220 -130 {lab=DL}
N 220 -70 220 -40 {lab=SA}
N 140 -100 180 -100 {lab=SAE}
N 220 -100 260 -100 {lab=VPWR}
N 420 -160 420 -130 {lab=DLB}
N 420 -70 420 -40 {lab=SAB}
N 340 -100 380 -100 {lab=SAE}
N 420 -100 460 -100 {lab=VPWR}
N 620 -160 620 -130 {lab=VPWR}
N 620 -70 620 -40 {lab=SA}
N 540 -100 580 -100 {lab=SAB}
N 620 -100 660 -100 {lab=VPWR}
N 820 -160 820 -130 {lab=VPWR}
N 820 -70 820 -40 {lab=SAB}
N 740 -100 780 -100 {lab=SA}
N 820 -100 860 -100 {lab=VPWR}
N 620 60 620 90 {lab=SA}
N 620 150 620 180 {lab=TAIL}
N 540 120 580 120 {lab=SAB}
N 620 120 660 120 {lab=VGND}
N 820 60 820 90 {lab=SAB}
N 820 150 820 180 {lab=TAIL}
N 740 120 780 120 {lab=SA}
N 820 120 860 120 {lab=VGND}
N 1020 60 1020 90 {lab=TAIL}
N 1020 150 1020 180 {lab=VGND}
N 940 120 980 120 {lab=SAE}
N 1020 120 1060 120 {lab=VGND}
N 220 280 220 310 {lab=VPWR}
N 220 370 220 400 {lab=DOUT}
N 140 340 180 340 {lab=SAB}
N 220 340 260 340 {lab=VPWR}
N 220 480 220 510 {lab=DOUT}
N 220 570 220 600 {lab=VGND}
N 140 540 180 540 {lab=SAB}
N 220 540 260 540 {lab=VGND}
N 420 280 420 310 {lab=VPWR}
N 420 370 420 400 {lab=DOUTB}
N 340 340 380 340 {lab=SA}
N 420 340 460 340 {lab=VPWR}
N 420 480 420 510 {lab=DOUTB}
N 420 570 420 600 {lab=VGND}
N 340 540 380 540 {lab=SA}
N 420 540 460 540 {lab=VGND}
C {devices/iopin.sym} 40 -490 0 0 {name=p1 lab=DL}
C {devices/iopin.sym} 40 -460 0 0 {name=p2 lab=DLB}
C {devices/iopin.sym} 40 -430 0 0 {name=p3 lab=SAE}
C {devices/iopin.sym} 40 -400 0 0 {name=p4 lab=PCHB}
C {devices/iopin.sym} 40 -370 0 0 {name=p5 lab=DOUT}
C {devices/iopin.sym} 40 -340 0 0 {name=p6 lab=VPWR}
C {devices/iopin.sym} 40 -310 0 0 {name=p7 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=MPCH1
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
C {devices/lab_pin.sym} 220 -380 3 1 {name=l11 lab=VPWR}
C {devices/lab_pin.sym} 220 -260 1 0 {name=l12 lab=DL}
C {devices/lab_pin.sym} 140 -320 0 0 {name=l13 lab=PCHB}
C {devices/lab_pin.sym} 260 -320 0 1 {name=l14 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=MPCH2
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
C {devices/lab_pin.sym} 420 -380 3 1 {name=l21 lab=VPWR}
C {devices/lab_pin.sym} 420 -260 1 0 {name=l22 lab=DLB}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l23 lab=PCHB}
C {devices/lab_pin.sym} 460 -320 0 1 {name=l24 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 600 -320 0 0 {name=MEQ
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
C {devices/lab_pin.sym} 620 -380 3 1 {name=l31 lab=DL}
C {devices/lab_pin.sym} 620 -260 1 0 {name=l32 lab=DLB}
C {devices/lab_pin.sym} 540 -320 0 0 {name=l33 lab=PCHB}
C {devices/lab_pin.sym} 660 -320 0 1 {name=l34 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MISO1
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
C {devices/lab_pin.sym} 220 -160 3 1 {name=l41 lab=DL}
C {devices/lab_pin.sym} 220 -40 1 0 {name=l42 lab=SA}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l43 lab=SAE}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l44 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MISO2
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
C {devices/lab_pin.sym} 420 -160 3 1 {name=l51 lab=DLB}
C {devices/lab_pin.sym} 420 -40 1 0 {name=l52 lab=SAB}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l53 lab=SAE}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l54 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPL1
W=0.42
L=0.30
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
C {devices/lab_pin.sym} 620 -160 3 1 {name=l61 lab=VPWR}
C {devices/lab_pin.sym} 620 -40 1 0 {name=l62 lab=SA}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l63 lab=SAB}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l64 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPL2
W=0.42
L=0.30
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
C {devices/lab_pin.sym} 820 -160 3 1 {name=l71 lab=VPWR}
C {devices/lab_pin.sym} 820 -40 1 0 {name=l72 lab=SAB}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l73 lab=SA}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l74 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MNL1
W=0.84
L=0.30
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
C {devices/lab_pin.sym} 620 60 3 1 {name=l81 lab=SA}
C {devices/lab_pin.sym} 620 180 1 0 {name=l82 lab=TAIL}
C {devices/lab_pin.sym} 540 120 0 0 {name=l83 lab=SAB}
C {devices/lab_pin.sym} 660 120 0 1 {name=l84 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MNL2
W=0.84
L=0.30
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
C {devices/lab_pin.sym} 820 60 3 1 {name=l91 lab=SAB}
C {devices/lab_pin.sym} 820 180 1 0 {name=l92 lab=TAIL}
C {devices/lab_pin.sym} 740 120 0 0 {name=l93 lab=SA}
C {devices/lab_pin.sym} 860 120 0 1 {name=l94 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MTAIL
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
C {devices/lab_pin.sym} 1020 60 3 1 {name=l101 lab=TAIL}
C {devices/lab_pin.sym} 1020 180 1 0 {name=l102 lab=VGND}
C {devices/lab_pin.sym} 940 120 0 0 {name=l103 lab=SAE}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l104 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=MPO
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
C {devices/lab_pin.sym} 220 280 3 1 {name=l111 lab=VPWR}
C {devices/lab_pin.sym} 220 400 1 0 {name=l112 lab=DOUT}
C {devices/lab_pin.sym} 140 340 0 0 {name=l113 lab=SAB}
C {devices/lab_pin.sym} 260 340 0 1 {name=l114 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=MNO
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
C {devices/lab_pin.sym} 220 480 3 1 {name=l121 lab=DOUT}
C {devices/lab_pin.sym} 220 600 1 0 {name=l122 lab=VGND}
C {devices/lab_pin.sym} 140 540 0 0 {name=l123 lab=SAB}
C {devices/lab_pin.sym} 260 540 0 1 {name=l124 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=MPOB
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
C {devices/lab_pin.sym} 420 280 3 1 {name=l131 lab=VPWR}
C {devices/lab_pin.sym} 420 400 1 0 {name=l132 lab=DOUTB}
C {devices/lab_pin.sym} 340 340 0 0 {name=l133 lab=SA}
C {devices/lab_pin.sym} 460 340 0 1 {name=l134 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 400 540 0 0 {name=MNOB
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
C {devices/lab_pin.sym} 420 480 3 1 {name=l141 lab=DOUTB}
C {devices/lab_pin.sym} 420 600 1 0 {name=l142 lab=VGND}
C {devices/lab_pin.sym} 340 540 0 0 {name=l143 lab=SA}
C {devices/lab_pin.sym} 460 540 0 1 {name=l144 lab=VGND}
