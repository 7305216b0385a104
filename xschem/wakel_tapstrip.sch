v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_tapstrip.sch
* Well and substrate tap strip
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Well and substrate taps only, no devices} 40 -330 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -260 0 0 {name=p1 lab=VPWR}
C {devices/iopin.sym} 40 -230 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 40 -200 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 40 -170 0 0 {name=p4 lab=VNB}
