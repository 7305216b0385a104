v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_array4x4.sch
* Four rows of four bitcells between two tap strips
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Cell index is four times the row plus the column. Odd columns are mirrored and odd rows flipped in the layout.} 40 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -540 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 40 -510 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} 40 -480 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} 40 -450 0 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} 40 -420 0 0 {name=p5 lab=BL2}
C {devices/iopin.sym} 40 -390 0 0 {name=p6 lab=BLB2}
C {devices/iopin.sym} 40 -360 0 0 {name=p7 lab=BL3}
C {devices/iopin.sym} 40 -330 0 0 {name=p8 lab=BLB3}
C {devices/iopin.sym} 40 -300 0 0 {name=p9 lab=WL0}
C {devices/iopin.sym} 40 -270 0 0 {name=p10 lab=WL1}
C {devices/iopin.sym} 40 -240 0 0 {name=p11 lab=WL2}
C {devices/iopin.sym} 40 -210 0 0 {name=p12 lab=WL3}
C {devices/iopin.sym} 40 -180 0 0 {name=p13 lab=VPWR}
C {devices/iopin.sym} 40 -150 0 0 {name=p14 lab=VGND}
C {devices/iopin.sym} 40 -120 0 0 {name=p15 lab=VPB}
C {devices/iopin.sym} 40 -90 0 0 {name=p16 lab=VNB}
C {wakel_bitcell.sym} 520 0 0 0 {name=Xcell[15:0]}
N 390 -50 420 -50 {lab=BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0}
C {devices/lab_pin.sym} 390 -50 0 0 {name=l_cell_BL lab=BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0}
N 390 -30 420 -30 {lab=BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0}
C {devices/lab_pin.sym} 390 -30 0 0 {name=l_cell_BLB lab=BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0}
N 390 -10 420 -10 {lab=WL3,WL3,WL3,WL3,WL2,WL2,WL2,WL2,WL1,WL1,WL1,WL1,WL0,WL0,WL0,WL0}
C {devices/lab_pin.sym} 390 -10 0 0 {name=l_cell_WL lab=WL3,WL3,WL3,WL3,WL2,WL2,WL2,WL2,WL1,WL1,WL1,WL1,WL0,WL0,WL0,WL0}
N 390 10 420 10 {lab=Q[15:0]}
C {devices/lab_pin.sym} 390 10 0 0 {name=l_cell_Q lab=Q[15:0]}
N 390 30 420 30 {lab=QB[15:0]}
C {devices/lab_pin.sym} 390 30 0 0 {name=l_cell_QB lab=QB[15:0]}
N 620 -50 650 -50 {lab=VPWR}
C {devices/lab_pin.sym} 650 -50 0 1 {name=l_cell_VPWR lab=VPWR}
N 620 -30 650 -30 {lab=VGND}
C {devices/lab_pin.sym} 650 -30 0 1 {name=l_cell_VGND lab=VGND}
N 620 -10 650 -10 {lab=VPB}
C {devices/lab_pin.sym} 650 -10 0 1 {name=l_cell_VPB lab=VPB}
N 620 10 650 10 {lab=VNB}
C {devices/lab_pin.sym} 650 10 0 1 {name=l_cell_VNB lab=VNB}
C {wakel_tapstrip.sym} 520 200 0 0 {name=Xstrip[1:0]}
N 590 170 620 170 {lab=VPWR}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_strip_VPWR lab=VPWR}
N 590 190 620 190 {lab=VGND}
C {devices/lab_pin.sym} 620 190 0 1 {name=l_strip_VGND lab=VGND}
N 590 210 620 210 {lab=VPB}
C {devices/lab_pin.sym} 620 210 0 1 {name=l_strip_VPB lab=VPB}
N 590 230 620 230 {lab=VNB}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_strip_VNB lab=VNB}
