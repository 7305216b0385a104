v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_periphery.sch
* Column periphery of one data bit under 2 columns
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -450 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 40 -420 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} 40 -390 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} 40 -360 0 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} 40 -330 0 0 {name=p5 lab=PCHB}
C {devices/iopin.sym} 40 -300 0 0 {name=p6 lab=SEL0}
C {devices/iopin.sym} 40 -270 0 0 {name=p7 lab=SEL1}
C {devices/iopin.sym} 40 -240 0 0 {name=p8 lab=SAE}
C {devices/iopin.sym} 40 -210 0 0 {name=p9 lab=WE}
C {devices/iopin.sym} 40 -180 0 0 {name=p10 lab=DIN}
C {devices/iopin.sym} 40 -150 0 0 {name=p11 lab=DOUT}
C {devices/iopin.sym} 40 -120 0 0 {name=p12 lab=VPWR}
C {devices/iopin.sym} 40 -90 0 0 {name=p13 lab=VGND}
C {wakel_precharge.sym} 300 0 0 0 {name=Xprecharge0}
N 170 -10 200 -10 {lab=BL0}
C {devices/lab_pin.sym} 170 -10 0 0 {name=l_Xprecharge0_0 lab=BL0}
N 170 10 200 10 {lab=BLB0}
C {devices/lab_pin.sym} 170 10 0 0 {name=l_Xprecharge0_1 lab=BLB0}
N 400 -10 430 -10 {lab=PCHB}
C {devices/lab_pin.sym} 430 -10 0 1 {name=l_Xprecharge0_r0 lab=PCHB}
N 400 10 430 10 {lab=VPWR}
C {devices/lab_pin.sym} 430 10 0 1 {name=l_Xprecharge0_r1 lab=VPWR}
C {wakel_precharge.sym} 720 0 0 0 {name=Xprecharge1}
N 590 -10 620 -10 {lab=BL1}
C {devices/lab_pin.sym} 590 -10 0 0 {name=l_Xprecharge1_0 lab=BL1}
N 590 10 620 10 {lab=BLB1}
C {devices/lab_pin.sym} 590 10 0 0 {name=l_Xprecharge1_1 lab=BLB1}
N 820 -10 850 -10 {lab=PCHB}
C {devices/lab_pin.sym} 850 -10 0 1 {name=l_Xprecharge1_r0 lab=PCHB}
N 820 10 850 10 {lab=VPWR}
C {devices/lab_pin.sym} 850 10 0 1 {name=l_Xprecharge1_r1 lab=VPWR}
C {wakel_column_mux2.sym} 1140 0 0 0 {name=Xmux}
N 1010 -40 1040 -40 {lab=BL0}
C {devices/lab_pin.sym} 1010 -40 0 0 {name=l_Xmux_0 lab=BL0}
N 1010 -20 1040 -20 {lab=BLB0}
C {devices/lab_pin.sym} 1010 -20 0 0 {name=l_Xmux_1 lab=BLB0}
N 1010 0 1040 0 {lab=BL1}
C {devices/lab_pin.sym} 1010 0 0 0 {name=l_Xmux_2 lab=BL1}
N 1010 20 1040 20 {lab=BLB1}
C {devices/lab_pin.sym} 1010 20 0 0 {name=l_Xmux_3 lab=BLB1}
N 1010 40 1040 40 {lab=SEL0}
C {devices/lab_pin.sym} 1010 40 0 0 {name=l_Xmux_4 lab=SEL0}
N 1240 -40 1270 -40 {lab=SEL1}
C {devices/lab_pin.sym} 1270 -40 0 1 {name=l_Xmux_r0 lab=SEL1}
N 1240 -20 1270 -20 {lab=DL}
C {devices/lab_pin.sym} 1270 -20 0 1 {name=l_Xmux_r1 lab=DL}
N 1240 0 1270 0 {lab=DLB}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l_Xmux_r2 lab=DLB}
N 1240 20 1270 20 {lab=VPWR}
C {devices/lab_pin.sym} 1270 20 0 1 {name=l_Xmux_r3 lab=VPWR}
N 1240 40 1270 40 {lab=VGND}
C {devices/lab_pin.sym} 1270 40 0 1 {name=l_Xmux_r4 lab=VGND}
C {wakel_sense_amp.sym} 1560 0 0 0 {name=Xsense}
N 1430 -30 1460 -30 {lab=DL}
C {devices/lab_pin.sym} 1430 -30 0 0 {name=l_Xsense_0 lab=DL}
N 1430 -10 1460 -10 {lab=DLB}
C {devices/lab_pin.sym} 1430 -10 0 0 {name=l_Xsense_1 lab=DLB}
N 1430 10 1460 10 {lab=SAE}
C {devices/lab_pin.sym} 1430 10 0 0 {name=l_Xsense_2 lab=SAE}
N 1430 30 1460 30 {lab=PCHB}
C {devices/lab_pin.sym} 1430 30 0 0 {name=l_Xsense_3 lab=PCHB}
N 1660 -30 1690 -30 {lab=DOUT}
C {devices/lab_pin.sym} 1690 -30 0 1 {name=l_Xsense_r0 lab=DOUT}
N 1660 -10 1690 -10 {lab=VPWR}
C {devices/lab_pin.sym} 1690 -10 0 1 {name=l_Xsense_r1 lab=VPWR}
N 1660 10 1690 10 {lab=VGND}
C {devices/lab_pin.sym} 1690 10 0 1 {name=l_Xsense_r2 lab=VGND}
C {wakel_write_driver.sym} 300 260 0 0 {name=Xwrite}
N 170 240 200 240 {lab=DIN}
C {devices/lab_pin.sym} 170 240 0 0 {name=l_Xwrite_0 lab=DIN}
N 170 260 200 260 {lab=WE}
C {devices/lab_pin.sym} 170 260 0 0 {name=l_Xwrite_1 lab=WE}
N 170 280 200 280 {lab=DL}
C {devices/lab_pin.sym} 170 280 0 0 {name=l_Xwrite_2 lab=DL}
N 400 240 430 240 {lab=DLB}
C {devices/lab_pin.sym} 430 240 0 1 {name=l_Xwrite_r0 lab=DLB}
N 400 260 430 260 {lab=VPWR}
C {devices/lab_pin.sym} 430 260 0 1 {name=l_Xwrite_r1 lab=VPWR}
N 400 280 430 280 {lab=VGND}
C {devices/lab_pin.sym} 430 280 0 1 {name=l_Xwrite_r2 lab=VGND}
