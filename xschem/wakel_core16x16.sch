v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_core16x16.sch
* 16x16 bitcell core, written by xschem/wakel_core16x16.tcl
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/wakel_core16x16.tcl, which is edited and run instead of this file. Cell index is 16 times the row plus the column. Odd columns are mirrored and odd rows flipped in the layout. The pull-down rails are VGNDV, apart from the substrate VNB.} 40 -1620 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -1560 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 40 -1530 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} 40 -1500 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} 40 -1470 0 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} 40 -1440 0 0 {name=p5 lab=BL2}
C {devices/iopin.sym} 40 -1410 0 0 {name=p6 lab=BLB2}
C {devices/iopin.sym} 40 -1380 0 0 {name=p7 lab=BL3}
C {devices/iopin.sym} 40 -1350 0 0 {name=p8 lab=BLB3}
C {devices/iopin.sym} 40 -1320 0 0 {name=p9 lab=BL4}
C {devices/iopin.sym} 40 -1290 0 0 {name=p10 lab=BLB4}
C {devices/iopin.sym} 40 -1260 0 0 {name=p11 lab=BL5}
C {devices/iopin.sym} 40 -1230 0 0 {name=p12 lab=BLB5}
C {devices/iopin.sym} 40 -1200 0 0 {name=p13 lab=BL6}
C {devices/iopin.sym} 40 -1170 0 0 {name=p14 lab=BLB6}
C {devices/iopin.sym} 40 -1140 0 0 {name=p15 lab=BL7}
C {devices/iopin.sym} 40 -1110 0 0 {name=p16 lab=BLB7}
C {devices/iopin.sym} 40 -1080 0 0 {name=p17 lab=BL8}
C {devices/iopin.sym} 40 -1050 0 0 {name=p18 lab=BLB8}
C {devices/iopin.sym} 40 -1020 0 0 {name=p19 lab=BL9}
C {devices/iopin.sym} 40 -990 0 0 {name=p20 lab=BLB9}
C {devices/iopin.sym} 40 -960 0 0 {name=p21 lab=BL10}
C {devices/iopin.sym} 40 -930 0 0 {name=p22 lab=BLB10}
C {devices/iopin.sym} 40 -900 0 0 {name=p23 lab=BL11}
C {devices/iopin.sym} 40 -870 0 0 {name=p24 lab=BLB11}
C {devices/iopin.sym} 40 -840 0 0 {name=p25 lab=BL12}
C {devices/iopin.sym} 40 -810 0 0 {name=p26 lab=BLB12}
C {devices/iopin.sym} 40 -780 0 0 {name=p27 lab=BL13}
C {devices/iopin.sym} 40 -750 0 0 {name=p28 lab=BLB13}
C {devices/iopin.sym} 40 -720 0 0 {name=p29 lab=BL14}
C {devices/iopin.sym} 40 -690 0 0 {name=p30 lab=BLB14}
C {devices/iopin.sym} 40 -660 0 0 {name=p31 lab=BL15}
C {devices/iopin.sym} 40 -630 0 0 {name=p32 lab=BLB15}
C {devices/iopin.sym} 40 -600 0 0 {name=p33 lab=WL0}
C {devices/iopin.sym} 40 -570 0 0 {name=p34 lab=WL1}
C {devices/iopin.sym} 40 -540 0 0 {name=p35 lab=WL2}
C {devices/iopin.sym} 40 -510 0 0 {name=p36 lab=WL3}
C {devices/iopin.sym} 40 -480 0 0 {name=p37 lab=WL4}
C {devices/iopin.sym} 40 -450 0 0 {name=p38 lab=WL5}
C {devices/iopin.sym} 40 -420 0 0 {name=p39 lab=WL6}
C {devices/iopin.sym} 40 -390 0 0 {name=p40 lab=WL7}
C {devices/iopin.sym} 40 -360 0 0 {name=p41 lab=WL8}
C {devices/iopin.sym} 40 -330 0 0 {name=p42 lab=WL9}
C {devices/iopin.sym} 40 -300 0 0 {name=p43 lab=WL10}
C {devices/iopin.sym} 40 -270 0 0 {name=p44 lab=WL11}
C {devices/iopin.sym} 40 -240 0 0 {name=p45 lab=WL12}
C {devices/iopin.sym} 40 -210 0 0 {name=p46 lab=WL13}
C {devices/iopin.sym} 40 -180 0 0 {name=p47 lab=WL14}
C {devices/iopin.sym} 40 -150 0 0 {name=p48 lab=WL15}
C {devices/iopin.sym} 40 -120 0 0 {name=p49 lab=VPWR}
C {devices/iopin.sym} 40 -90 0 0 {name=p50 lab=VGNDV}
C {devices/iopin.sym} 40 -60 0 0 {name=p51 lab=VPB}
C {devices/iopin.sym} 40 -30 0 0 {name=p52 lab=VNB}
C {wakel_bitcell.sym} 520 0 0 0 {name=Xcell[255:0]}
N 390 -50 420 -50 {lab=BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0}
C {devices/lab_pin.sym} 390 -50 0 0 {name=l_cell_BL lab=BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0,BL15,BL14,BL13,BL12,BL11,BL10,BL9,BL8,BL7,BL6,BL5,BL4,BL3,BL2,BL1,BL0}
N 390 -30 420 -30 {lab=BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0}
C {devices/lab_pin.sym} 390 -30 0 0 {name=l_cell_BLB lab=BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0,BLB15,BLB14,BLB13,BLB12,BLB11,BLB10,BLB9,BLB8,BLB7,BLB6,BLB5,BLB4,BLB3,BLB2,BLB1,BLB0}
N 390 -10 420 -10 {lab=WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0}
C {devices/lab_pin.sym} 390 -10 0 0 {name=l_cell_WL lab=WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL15,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL14,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL13,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL12,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL11,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL10,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL9,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL8,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL7,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL6,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL5,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL4,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL3,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL2,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL1,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0,WL0}
N 390 10 420 10 {lab=Q15_15,Q15_14,Q15_13,Q15_12,Q15_11,Q15_10,Q15_9,Q15_8,Q15_7,Q15_6,Q15_5,Q15_4,Q15_3,Q15_2,Q15_1,Q15_0,Q14_15,Q14_14,Q14_13,Q14_12,Q14_11,Q14_10,Q14_9,Q14_8,Q14_7,Q14_6,Q14_5,Q14_4,Q14_3,Q14_2,Q14_1,Q14_0,Q13_15,Q13_14,Q13_13,Q13_12,Q13_11,Q13_10,Q13_9,Q13_8,Q13_7,Q13_6,Q13_5,Q13_4,Q13_3,Q13_2,Q13_1,Q13_0,Q12_15,Q12_14,Q12_13,Q12_12,Q12_11,Q12_10,Q12_9,Q12_8,Q12_7,Q12_6,Q12_5,Q12_4,Q12_3,Q12_2,Q12_1,Q12_0,Q11_15,Q11_14,Q11_13,Q11_12,Q11_11,Q11_10,Q11_9,Q11_8,Q11_7,Q11_6,Q11_5,Q11_4,Q11_3,Q11_2,Q11_1,Q11_0,Q10_15,Q10_14,Q10_13,Q10_12,Q10_11,Q10_10,Q10_9,Q10_8,Q10_7,Q10_6,Q10_5,Q10_4,Q10_3,Q10_2,Q10_1,Q10_0,Q9_15,Q9_14,Q9_13,Q9_12,Q9_11,Q9_10,Q9_9,Q9_8,Q9_7,Q9_6,Q9_5,Q9_4,Q9_3,Q9_2,Q9_1,Q9_0,Q8_15,Q8_14,Q8_13,Q8_12,Q8_11,Q8_10,Q8_9,Q8_8,Q8_7,Q8_6,Q8_5,Q8_4,Q8_3,Q8_2,Q8_1,Q8_0,Q7_15,Q7_14,Q7_13,Q7_12,Q7_11,Q7_10,Q7_9,Q7_8,Q7_7,Q7_6,Q7_5,Q7_4,Q7_3,Q7_2,Q7_1,Q7_0,Q6_15,Q6_14,Q6_13,Q6_12,Q6_11,Q6_10,Q6_9,Q6_8,Q6_7,Q6_6,Q6_5,Q6_4,Q6_3,Q6_2,Q6_1,Q6_0,Q5_15,Q5_14,Q5_13,Q5_12,Q5_11,Q5_10,Q5_9,Q5_8,Q5_7,Q5_6,Q5_5,Q5_4,Q5_3,Q5_2,Q5_1,Q5_0,Q4_15,Q4_14,Q4_13,Q4_12,Q4_11,Q4_10,Q4_9,Q4_8,Q4_7,Q4_6,Q4_5,Q4_4,Q4_3,Q4_2,Q4_1,Q4_0,Q3_15,Q3_14,Q3_13,Q3_12,Q3_11,Q3_10,Q3_9,Q3_8,Q3_7,Q3_6,Q3_5,Q3_4,Q3_3,Q3_2,Q3_1,Q3_0,Q2_15,Q2_14,Q2_13,Q2_12,Q2_11,Q2_10,Q2_9,Q2_8,Q2_7,Q2_6,Q2_5,Q2_4,Q2_3,Q2_2,Q2_1,Q2_0,Q1_15,Q1_14,Q1_13,Q1_12,Q1_11,Q1_10,Q1_9,Q1_8,Q1_7,Q1_6,Q1_5,Q1_4,Q1_3,Q1_2,Q1_1,Q1_0,Q0_15,Q0_14,Q0_13,Q0_12,Q0_11,Q0_10,Q0_9,Q0_8,Q0_7,Q0_6,Q0_5,Q0_4,Q0_3,Q0_2,Q0_1,Q0_0}
C {devices/lab_pin.sym} 390 10 0 0 {name=l_cell_Q lab=Q15_15,Q15_14,Q15_13,Q15_12,Q15_11,Q15_10,Q15_9,Q15_8,Q15_7,Q15_6,Q15_5,Q15_4,Q15_3,Q15_2,Q15_1,Q15_0,Q14_15,Q14_14,Q14_13,Q14_12,Q14_11,Q14_10,Q14_9,Q14_8,Q14_7,Q14_6,Q14_5,Q14_4,Q14_3,Q14_2,Q14_1,Q14_0,Q13_15,Q13_14,Q13_13,Q13_12,Q13_11,Q13_10,Q13_9,Q13_8,Q13_7,Q13_6,Q13_5,Q13_4,Q13_3,Q13_2,Q13_1,Q13_0,Q12_15,Q12_14,Q12_13,Q12_12,Q12_11,Q12_10,Q12_9,Q12_8,Q12_7,Q12_6,Q12_5,Q12_4,Q12_3,Q12_2,Q12_1,Q12_0,Q11_15,Q11_14,Q11_13,Q11_12,Q11_11,Q11_10,Q11_9,Q11_8,Q11_7,Q11_6,Q11_5,Q11_4,Q11_3,Q11_2,Q11_1,Q11_0,Q10_15,Q10_14,Q10_13,Q10_12,Q10_11,Q10_10,Q10_9,Q10_8,Q10_7,Q10_6,Q10_5,Q10_4,Q10_3,Q10_2,Q10_1,Q10_0,Q9_15,Q9_14,Q9_13,Q9_12,Q9_11,Q9_10,Q9_9,Q9_8,Q9_7,Q9_6,Q9_5,Q9_4,Q9_3,Q9_2,Q9_1,Q9_0,Q8_15,Q8_14,Q8_13,Q8_12,Q8_11,Q8_10,Q8_9,Q8_8,Q8_7,Q8_6,Q8_5,Q8_4,Q8_3,Q8_2,Q8_1,Q8_0,Q7_15,Q7_14,Q7_13,Q7_12,Q7_11,Q7_10,Q7_9,Q7_8,Q7_7,Q7_6,Q7_5,Q7_4,Q7_3,Q7_2,Q7_1,Q7_0,Q6_15,Q6_14,Q6_13,Q6_12,Q6_11,Q6_10,Q6_9,Q6_8,Q6_7,Q6_6,Q6_5,Q6_4,Q6_3,Q6_2,Q6_1,Q6_0,Q5_15,Q5_14,Q5_13,Q5_12,Q5_11,Q5_10,Q5_9,Q5_8,Q5_7,Q5_6,Q5_5,Q5_4,Q5_3,Q5_2,Q5_1,Q5_0,Q4_15,Q4_14,Q4_13,Q4_12,Q4_11,Q4_10,Q4_9,Q4_8,Q4_7,Q4_6,Q4_5,Q4_4,Q4_3,Q4_2,Q4_1,Q4_0,Q3_15,Q3_14,Q3_13,Q3_12,Q3_11,Q3_10,Q3_9,Q3_8,Q3_7,Q3_6,Q3_5,Q3_4,Q3_3,Q3_2,Q3_1,Q3_0,Q2_15,Q2_14,Q2_13,Q2_12,Q2_11,Q2_10,Q2_9,Q2_8,Q2_7,Q2_6,Q2_5,Q2_4,Q2_3,Q2_2,Q2_1,Q2_0,Q1_15,Q1_14,Q1_13,Q1_12,Q1_11,Q1_10,Q1_9,Q1_8,Q1_7,Q1_6,Q1_5,Q1_4,Q1_3,Q1_2,Q1_1,Q1_0,Q0_15,Q0_14,Q0_13,Q0_12,Q0_11,Q0_10,Q0_9,Q0_8,Q0_7,Q0_6,Q0_5,Q0_4,Q0_3,Q0_2,Q0_1,Q0_0}
N 390 30 420 30 {lab=QB15_15,QB15_14,QB15_13,QB15_12,QB15_11,QB15_10,QB15_9,QB15_8,QB15_7,QB15_6,QB15_5,QB15_4,QB15_3,QB15_2,QB15_1,QB15_0,QB14_15,QB14_14,QB14_13,QB14_12,QB14_11,QB14_10,QB14_9,QB14_8,QB14_7,QB14_6,QB14_5,QB14_4,QB14_3,QB14_2,QB14_1,QB14_0,QB13_15,QB13_14,QB13_13,QB13_12,QB13_11,QB13_10,QB13_9,QB13_8,QB13_7,QB13_6,QB13_5,QB13_4,QB13_3,QB13_2,QB13_1,QB13_0,QB12_15,QB12_14,QB12_13,QB12_12,QB12_11,QB12_10,QB12_9,QB12_8,QB12_7,QB12_6,QB12_5,QB12_4,QB12_3,QB12_2,QB12_1,QB12_0,QB11_15,QB11_14,QB11_13,QB11_12,QB11_11,QB11_10,QB11_9,QB11_8,QB11_7,QB11_6,QB11_5,QB11_4,QB11_3,QB11_2,QB11_1,QB11_0,QB10_15,QB10_14,QB10_13,QB10_12,QB10_11,QB10_10,QB10_9,QB10_8,QB10_7,QB10_6,QB10_5,QB10_4,QB10_3,QB10_2,QB10_1,QB10_0,QB9_15,QB9_14,QB9_13,QB9_12,QB9_11,QB9_10,QB9_9,QB9_8,QB9_7,QB9_6,QB9_5,QB9_4,QB9_3,QB9_2,QB9_1,QB9_0,QB8_15,QB8_14,QB8_13,QB8_12,QB8_11,QB8_10,QB8_9,QB8_8,QB8_7,QB8_6,QB8_5,QB8_4,QB8_3,QB8_2,QB8_1,QB8_0,QB7_15,QB7_14,QB7_13,QB7_12,QB7_11,QB7_10,QB7_9,QB7_8,QB7_7,QB7_6,QB7_5,QB7_4,QB7_3,QB7_2,QB7_1,QB7_0,QB6_15,QB6_14,QB6_13,QB6_12,QB6_11,QB6_10,QB6_9,QB6_8,QB6_7,QB6_6,QB6_5,QB6_4,QB6_3,QB6_2,QB6_1,QB6_0,QB5_15,QB5_14,QB5_13,QB5_12,QB5_11,QB5_10,QB5_9,QB5_8,QB5_7,QB5_6,QB5_5,QB5_4,QB5_3,QB5_2,QB5_1,QB5_0,QB4_15,QB4_14,QB4_13,QB4_12,QB4_11,QB4_10,QB4_9,QB4_8,QB4_7,QB4_6,QB4_5,QB4_4,QB4_3,QB4_2,QB4_1,QB4_0,QB3_15,QB3_14,QB3_13,QB3_12,QB3_11,QB3_10,QB3_9,QB3_8,QB3_7,QB3_6,QB3_5,QB3_4,QB3_3,QB3_2,QB3_1,QB3_0,QB2_15,QB2_14,QB2_13,QB2_12,QB2_11,QB2_10,QB2_9,QB2_8,QB2_7,QB2_6,QB2_5,QB2_4,QB2_3,QB2_2,QB2_1,QB2_0,QB1_15,QB1_14,QB1_13,QB1_12,QB1_11,QB1_10,QB1_9,QB1_8,QB1_7,QB1_6,QB1_5,QB1_4,QB1_3,QB1_2,QB1_1,QB1_0,QB0_15,QB0_14,QB0_13,QB0_12,QB0_11,QB0_10,QB0_9,QB0_8,QB0_7,QB0_6,QB0_5,QB0_4,QB0_3,QB0_2,QB0_1,QB0_0}
C {devices/lab_pin.sym} 390 30 0 0 {name=l_cell_QB lab=QB15_15,QB15_14,QB15_13,QB15_12,QB15_11,QB15_10,QB15_9,QB15_8,QB15_7,QB15_6,QB15_5,QB15_4,QB15_3,QB15_2,QB15_1,QB15_0,QB14_15,QB14_14,QB14_13,QB14_12,QB14_11,QB14_10,QB14_9,QB14_8,QB14_7,QB14_6,QB14_5,QB14_4,QB14_3,QB14_2,QB14_1,QB14_0,QB13_15,QB13_14,QB13_13,QB13_12,QB13_11,QB13_10,QB13_9,QB13_8,QB13_7,QB13_6,QB13_5,QB13_4,QB13_3,QB13_2,QB13_1,QB13_0,QB12_15,QB12_14,QB12_13,QB12_12,QB12_11,QB12_10,QB12_9,QB12_8,QB12_7,QB12_6,QB12_5,QB12_4,QB12_3,QB12_2,QB12_1,QB12_0,QB11_15,QB11_14,QB11_13,QB11_12,QB11_11,QB11_10,QB11_9,QB11_8,QB11_7,QB11_6,QB11_5,QB11_4,QB11_3,QB11_2,QB11_1,QB11_0,QB10_15,QB10_14,QB10_13,QB10_12,QB10_11,QB10_10,QB10_9,QB10_8,QB10_7,QB10_6,QB10_5,QB10_4,QB10_3,QB10_2,QB10_1,QB10_0,QB9_15,QB9_14,QB9_13,QB9_12,QB9_11,QB9_10,QB9_9,QB9_8,QB9_7,QB9_6,QB9_5,QB9_4,QB9_3,QB9_2,QB9_1,QB9_0,QB8_15,QB8_14,QB8_13,QB8_12,QB8_11,QB8_10,QB8_9,QB8_8,QB8_7,QB8_6,QB8_5,QB8_4,QB8_3,QB8_2,QB8_1,QB8_0,QB7_15,QB7_14,QB7_13,QB7_12,QB7_11,QB7_10,QB7_9,QB7_8,QB7_7,QB7_6,QB7_5,QB7_4,QB7_3,QB7_2,QB7_1,QB7_0,QB6_15,QB6_14,QB6_13,QB6_12,QB6_11,QB6_10,QB6_9,QB6_8,QB6_7,QB6_6,QB6_5,QB6_4,QB6_3,QB6_2,QB6_1,QB6_0,QB5_15,QB5_14,QB5_13,QB5_12,QB5_11,QB5_10,QB5_9,QB5_8,QB5_7,QB5_6,QB5_5,QB5_4,QB5_3,QB5_2,QB5_1,QB5_0,QB4_15,QB4_14,QB4_13,QB4_12,QB4_11,QB4_10,QB4_9,QB4_8,QB4_7,QB4_6,QB4_5,QB4_4,QB4_3,QB4_2,QB4_1,QB4_0,QB3_15,QB3_14,QB3_13,QB3_12,QB3_11,QB3_10,QB3_9,QB3_8,QB3_7,QB3_6,QB3_5,QB3_4,QB3_3,QB3_2,QB3_1,QB3_0,QB2_15,QB2_14,QB2_13,QB2_12,QB2_11,QB2_10,QB2_9,QB2_8,QB2_7,QB2_6,QB2_5,QB2_4,QB2_3,QB2_2,QB2_1,QB2_0,QB1_15,QB1_14,QB1_13,QB1_12,QB1_11,QB1_10,QB1_9,QB1_8,QB1_7,QB1_6,QB1_5,QB1_4,QB1_3,QB1_2,QB1_1,QB1_0,QB0_15,QB0_14,QB0_13,QB0_12,QB0_11,QB0_10,QB0_9,QB0_8,QB0_7,QB0_6,QB0_5,QB0_4,QB0_3,QB0_2,QB0_1,QB0_0}
N 620 -50 650 -50 {lab=VPWR}
C {devices/lab_pin.sym} 650 -50 0 1 {name=l_cell_VPWR lab=VPWR}
N 620 -30 650 -30 {lab=VGNDV}
C {devices/lab_pin.sym} 650 -30 0 1 {name=l_cell_VGND lab=VGNDV}
N 620 -10 650 -10 {lab=VPB}
C {devices/lab_pin.sym} 650 -10 0 1 {name=l_cell_VPB lab=VPB}
N 620 10 650 10 {lab=VNB}
C {devices/lab_pin.sym} 650 10 0 1 {name=l_cell_VNB lab=VNB}
C {wakel_tapstrip.sym} 520 200 0 0 {name=Xstrip[79:0]}
N 590 170 620 170 {lab=VPWR}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_strip_VPWR lab=VPWR}
N 590 190 620 190 {lab=VGNDV}
C {devices/lab_pin.sym} 620 190 0 1 {name=l_strip_VGND lab=VGNDV}
N 590 210 620 210 {lab=VPB}
C {devices/lab_pin.sym} 620 210 0 1 {name=l_strip_VPB lab=VPB}
N 590 230 620 230 {lab=VNB}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_strip_VNB lab=VNB}
