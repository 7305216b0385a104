v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_bitcell.sch
* Six-transistor bitcell from pair and access cells
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 150 -30 180 -30 {lab=BL}
N 150 -10 180 -10 {lab=Q}
N 150 10 180 10 {lab=WL}
N 380 -30 410 -30 {lab=VPWR}
N 380 -10 410 -10 {lab=VGND}
N 380 10 410 10 {lab=VPB}
N 380 30 410 30 {lab=VNB}
N 510 -30 540 -30 {lab=Q}
N 510 -10 540 -10 {lab=QB}
N 740 -30 770 -30 {lab=VPWR}
N 740 -10 770 -10 {lab=VGND}
N 740 10 770 10 {lab=VPB}
N 740 30 770 30 {lab=VNB}
N 870 -30 900 -30 {lab=BLB}
N 870 -10 900 -10 {lab=QB}
N 870 10 900 10 {lab=WL}
N 1100 -30 1130 -30 {lab=VPWR}
N 1100 -10 1130 -10 {lab=VGND}
N 1100 10 1130 10 {lab=VPB}
N 1100 30 1130 30 {lab=VNB}
C {devices/iopin.sym} 40 -260 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 40 -230 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 40 -200 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 40 -170 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} 40 -140 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} 40 -110 0 0 {name=p6 lab=VPWR}
C {devices/iopin.sym} 40 -80 0 0 {name=p7 lab=VGND}
C {devices/iopin.sym} 40 -50 0 0 {name=p8 lab=VPB}
C {devices/iopin.sym} 40 -20 0 0 {name=p9 lab=VNB}
C {wakel_access.sym} 280 0 0 0 {name=Xleft}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l_Xleft_BL lab=BL}
C {devices/lab_pin.sym} 150 -10 0 0 {name=l_Xleft_Q lab=Q}
C {devices/lab_pin.sym} 150 10 0 0 {name=l_Xleft_WL lab=WL}
C {devices/lab_pin.sym} 410 -30 0 1 {name=l_Xleft_VPWR lab=VPWR}
C {devices/lab_pin.sym} 410 -10 0 1 {name=l_Xleft_VGND lab=VGND}
C {devices/lab_pin.sym} 410 10 0 1 {name=l_Xleft_VPB lab=VPB}
C {devices/lab_pin.sym} 410 30 0 1 {name=l_Xleft_VNB lab=VNB}
C {wakel_pair.sym} 640 0 0 0 {name=Xpair}
C {devices/lab_pin.sym} 510 -30 0 0 {name=l_Xpair_Q lab=Q}
C {devices/lab_pin.sym} 510 -10 0 0 {name=l_Xpair_QB lab=QB}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l_Xpair_VPWR lab=VPWR}
C {devices/lab_pin.sym} 770 -10 0 1 {name=l_Xpair_VGND lab=VGND}
C {devices/lab_pin.sym} 770 10 0 1 {name=l_Xpair_VPB lab=VPB}
C {devices/lab_pin.sym} 770 30 0 1 {name=l_Xpair_VNB lab=VNB}
C {wakel_access.sym} 1000 0 0 0 {name=Xright}
C {devices/lab_pin.sym} 870 -30 0 0 {name=l_Xright_BL lab=BLB}
C {devices/lab_pin.sym} 870 -10 0 0 {name=l_Xright_Q lab=QB}
C {devices/lab_pin.sym} 870 10 0 0 {name=l_Xright_WL lab=WL}
C {devices/lab_pin.sym} 1130 -30 0 1 {name=l_Xright_VPWR lab=VPWR}
C {devices/lab_pin.sym} 1130 -10 0 1 {name=l_Xright_VGND lab=VGND}
C {devices/lab_pin.sym} 1130 10 0 1 {name=l_Xright_VPB lab=VPB}
C {devices/lab_pin.sym} 1130 30 0 1 {name=l_Xright_VNB lab=VNB}
