v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_periphery4.sch
* Column periphery of one data bit under 4 columns
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -630 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 40 -600 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} 40 -570 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} 40 -540 0 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} 40 -510 0 0 {name=p5 lab=BL2}
C {devices/iopin.sym} 40 -480 0 0 {name=p6 lab=BLB2}
C {devices/iopin.sym} 40 -450 0 0 {name=p7 lab=BL3}
C {devices/iopin.sym} 40 -420 0 0 {name=p8 lab=BLB3}
C {devices/iopin.sym} 40 -390 0 0 {name=p9 lab=PCHB}
C {devices/iopin.sym} 40 -360 0 0 {name=p10 lab=SEL0}
C {devices/iopin.sym} 40 -330 0 0 {name=p11 lab=SEL1}
C {devices/iopin.sym} 40 -300 0 0 {name=p12 lab=SEL2}
C {devices/iopin.sym} 40 -270 0 0 {name=p13 lab=SEL3}
C {devices/iopin.sym} 40 -240 0 0 {name=p14 lab=SAE}
C {devices/iopin.sym} 40 -210 0 0 {name=p15 lab=WE}
C {devices/iopin.sym} 40 -180 0 0 {name=p16 lab=DIN}
C {devices/iopin.sym} 40 -150 0 0 {name=p17 lab=DOUT}
C {devices/iopin.sym} 40 -120 0 0 {name=p18 lab=VPWR}
C {devices/iopin.sym} 40 -90 0 0 {name=p19 lab=VGND}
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
C {wakel_precharge.sym} 1140 0 0 0 {name=Xprecharge2}
N 1010 -10 1040 -10 {lab=BL2}
C {devices/lab_pin.sym} 1010 -10 0 0 {name=l_Xprecharge2_0 lab=BL2}
N 1010 10 1040 10 {lab=BLB2}
C {devices/lab_pin.sym} 1010 10 0 0 {name=l_Xprecharge2_1 lab=BLB2}
N 1240 -10 1270 -10 {lab=PCHB}
C {devices/lab_pin.sym} 1270 -10 0 1 {name=l_Xprecharge2_r0 lab=PCHB}
N 1240 10 1270 10 {lab=VPWR}
C {devices/lab_pin.sym} 1270 10 0 1 {name=l_Xprecharge2_r1 lab=VPWR}
C {wakel_precharge.sym} 1560 0 0 0 {name=Xprecharge3}
N 1430 -10 1460 -10 {lab=BL3}
C {devices/lab_pin.sym} 1430 -10 0 0 {name=l_Xprecharge3_0 lab=BL3}
N 1430 10 1460 10 {lab=BLB3}
C {devices/lab_pin.sym} 1430 10 0 0 {name=l_Xprecharge3_1 lab=BLB3}
N 1660 -10 1690 -10 {lab=PCHB}
C {devices/lab_pin.sym} 1690 -10 0 1 {name=l_Xprecharge3_r0 lab=PCHB}
N 1660 10 1690 10 {lab=VPWR}
C {devices/lab_pin.sym} 1690 10 0 1 {name=l_Xprecharge3_r1 lab=VPWR}
C {wakel_column_mux4.sym} 300 260 0 0 {name=Xmux}
N 170 190 200 190 {lab=BL0}
C {devices/lab_pin.sym} 170 190 0 0 {name=l_Xmux_0 lab=BL0}
N 170 210 200 210 {lab=BLB0}
C {devices/lab_pin.sym} 170 210 0 0 {name=l_Xmux_1 lab=BLB0}
N 170 230 200 230 {lab=BL1}
C {devices/lab_pin.sym} 170 230 0 0 {name=l_Xmux_2 lab=BL1}
N 170 250 200 250 {lab=BLB1}
C {devices/lab_pin.sym} 170 250 0 0 {name=l_Xmux_3 lab=BLB1}
N 170 270 200 270 {lab=BL2}
C {devices/lab_pin.sym} 170 270 0 0 {name=l_Xmux_4 lab=BL2}
N 170 290 200 290 {lab=BLB2}
C {devices/lab_pin.sym} 170 290 0 0 {name=l_Xmux_5 lab=BLB2}
N 170 310 200 310 {lab=BL3}
C {devices/lab_pin.sym} 170 310 0 0 {name=l_Xmux_6 lab=BL3}
N 170 330 200 330 {lab=BLB3}
C {devices/lab_pin.sym} 170 330 0 0 {name=l_Xmux_7 lab=BLB3}
N 400 190 430 190 {lab=SEL0}
C {devices/lab_pin.sym} 430 190 0 1 {name=l_Xmux_r0 lab=SEL0}
N 400 210 430 210 {lab=SEL1}
C {devices/lab_pin.sym} 430 210 0 1 {name=l_Xmux_r1 lab=SEL1}
N 400 230 430 230 {lab=SEL2}
C {devices/lab_pin.sym} 430 230 0 1 {name=l_Xmux_r2 lab=SEL2}
N 400 250 430 250 {lab=SEL3}
C {devices/lab_pin.sym} 430 250 0 1 {name=l_Xmux_r3 lab=SEL3}
N 400 270 430 270 {lab=DL}
C {devices/lab_pin.sym} 430 270 0 1 {name=l_Xmux_r4 lab=DL}
N 400 290 430 290 {lab=DLB}
C {devices/lab_pin.sym} 430 290 0 1 {name=l_Xmux_r5 lab=DLB}
N 400 310 430 310 {lab=VPWR}
C {devices/lab_pin.sym} 430 310 0 1 {name=l_Xmux_r6 lab=VPWR}
N 400 330 430 330 {lab=VGND}
C {devices/lab_pin.sym} 430 330 0 1 {name=l_Xmux_r7 lab=VGND}
C {wakel_sense_amp.sym} 720 260 0 0 {name=Xsense}
N 590 230 620 230 {lab=DL}
C {devices/lab_pin.sym} 590 230 0 0 {name=l_Xsense_0 lab=DL}
N 590 250 620 250 {lab=DLB}
C {devices/lab_pin.sym} 590 250 0 0 {name=l_Xsense_1 lab=DLB}
N 590 270 620 270 {lab=SAE}
C {devices/lab_pin.sym} 590 270 0 0 {name=l_Xsense_2 lab=SAE}
N 590 290 620 290 {lab=PCHB}
C {devices/lab_pin.sym} 590 290 0 0 {name=l_Xsense_3 lab=PCHB}
N 820 230 850 230 {lab=DOUT}
C {devices/lab_pin.sym} 850 230 0 1 {name=l_Xsense_r0 lab=DOUT}
N 820 250 850 250 {lab=VPWR}
C {devices/lab_pin.sym} 850 250 0 1 {name=l_Xsense_r1 lab=VPWR}
N 820 270 850 270 {lab=VGND}
C {devices/lab_pin.sym} 850 270 0 1 {name=l_Xsense_r2 lab=VGND}
C {wakel_write_driver.sym} 1140 260 0 0 {name=Xwrite}
N 1010 240 1040 240 {lab=DIN}
C {devices/lab_pin.sym} 1010 240 0 0 {name=l_Xwrite_0 lab=DIN}
N 1010 260 1040 260 {lab=WE}
C {devices/lab_pin.sym} 1010 260 0 0 {name=l_Xwrite_1 lab=WE}
N 1010 280 1040 280 {lab=DL}
C {devices/lab_pin.sym} 1010 280 0 0 {name=l_Xwrite_2 lab=DL}
N 1240 240 1270 240 {lab=DLB}
C {devices/lab_pin.sym} 1270 240 0 1 {name=l_Xwrite_r0 lab=DLB}
N 1240 260 1270 260 {lab=VPWR}
C {devices/lab_pin.sym} 1270 260 0 1 {name=l_Xwrite_r1 lab=VPWR}
N 1240 280 1270 280 {lab=VGND}
C {devices/lab_pin.sym} 1270 280 0 1 {name=l_Xwrite_r2 lab=VGND}
