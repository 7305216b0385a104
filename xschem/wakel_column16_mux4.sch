v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_column16_mux4.sch
* Sixteen rows of four bitcell columns over the 4:1 periphery
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {The periphery's parts are placed here rather than through wakel_periphery4, so that the data lines DL and DLB are nets of the column, which the benches probe.} 40 -990 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -930 0 0 {name=p1 lab=WL0}
C {devices/iopin.sym} 40 -900 0 0 {name=p2 lab=WL1}
C {devices/iopin.sym} 40 -870 0 0 {name=p3 lab=WL2}
C {devices/iopin.sym} 40 -840 0 0 {name=p4 lab=WL3}
C {devices/iopin.sym} 40 -810 0 0 {name=p5 lab=WL4}
C {devices/iopin.sym} 40 -780 0 0 {name=p6 lab=WL5}
C {devices/iopin.sym} 40 -750 0 0 {name=p7 lab=WL6}
C {devices/iopin.sym} 40 -720 0 0 {name=p8 lab=WL7}
C {devices/iopin.sym} 40 -690 0 0 {name=p9 lab=WL8}
C {devices/iopin.sym} 40 -660 0 0 {name=p10 lab=WL9}
C {devices/iopin.sym} 40 -630 0 0 {name=p11 lab=WL10}
C {devices/iopin.sym} 40 -600 0 0 {name=p12 lab=WL11}
C {devices/iopin.sym} 40 -570 0 0 {name=p13 lab=WL12}
C {devices/iopin.sym} 40 -540 0 0 {name=p14 lab=WL13}
C {devices/iopin.sym} 40 -510 0 0 {name=p15 lab=WL14}
C {devices/iopin.sym} 40 -480 0 0 {name=p16 lab=WL15}
C {devices/iopin.sym} 40 -450 0 0 {name=p17 lab=PCHB}
C {devices/iopin.sym} 40 -420 0 0 {name=p18 lab=SEL0}
C {devices/iopin.sym} 40 -390 0 0 {name=p19 lab=SEL1}
C {devices/iopin.sym} 40 -360 0 0 {name=p20 lab=SEL2}
C {devices/iopin.sym} 40 -330 0 0 {name=p21 lab=SEL3}
C {devices/iopin.sym} 40 -300 0 0 {name=p22 lab=SAE}
C {devices/iopin.sym} 40 -270 0 0 {name=p23 lab=WE}
C {devices/iopin.sym} 40 -240 0 0 {name=p24 lab=DIN}
C {devices/iopin.sym} 40 -210 0 0 {name=p25 lab=DOUT}
C {devices/iopin.sym} 40 -180 0 0 {name=p26 lab=VPWR}
C {devices/iopin.sym} 40 -150 0 0 {name=p27 lab=VGND}
C {devices/iopin.sym} 40 -120 0 0 {name=p28 lab=VGNDV}
C {devices/iopin.sym} 40 -90 0 0 {name=p29 lab=VPB}
C {wakel_bitcell.sym} 520 0 0 0 {name=Xcell[63:0]}
N 390 -50 420 -50 {lab=BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0}
C {devices/lab_pin.sym} 390 -50 0 0 {name=l_cell_BL lab=BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0,BL3,BL2,BL1,BL0}
N 390 -30 420 -30 {lab=BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0}
C {devices/lab_pin.sym} 390 -30 0 0 {name=l_cell_BLB lab=BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0,BLB3,BLB2,BLB1,BLB0}
N 390 -10 420 -10 {lab=WL15,WL15,WL15,WL15,WL14,WL14,WL14,WL14,WL13,WL13,WL13,WL13,WL12,WL12,WL12,WL12,WL11,WL11,WL11,WL11,WL10,WL10,WL10,WL10,WL9,WL9,WL9,WL9,WL8,WL8,WL8,WL8,WL7,WL7,WL7,WL7,WL6,WL6,WL6,WL6,WL5,WL5,WL5,WL5,WL4,WL4,WL4,WL4,WL3,WL3,WL3,WL3,WL2,WL2,WL2,WL2,WL1,WL1,WL1,WL1,WL0,WL0,WL0,WL0}
C {devices/lab_pin.sym} 390 -10 0 0 {name=l_cell_WL lab=WL15,WL15,WL15,WL15,WL14,WL14,WL14,WL14,WL13,WL13,WL13,WL13,WL12,WL12,WL12,WL12,WL11,WL11,WL11,WL11,WL10,WL10,WL10,WL10,WL9,WL9,WL9,WL9,WL8,WL8,WL8,WL8,WL7,WL7,WL7,WL7,WL6,WL6,WL6,WL6,WL5,WL5,WL5,WL5,WL4,WL4,WL4,WL4,WL3,WL3,WL3,WL3,WL2,WL2,WL2,WL2,WL1,WL1,WL1,WL1,WL0,WL0,WL0,WL0}
N 390 10 420 10 {lab=Q15_3,Q15_2,Q15_1,Q15_0,Q14_3,Q14_2,Q14_1,Q14_0,Q13_3,Q13_2,Q13_1,Q13_0,Q12_3,Q12_2,Q12_1,Q12_0,Q11_3,Q11_2,Q11_1,Q11_0,Q10_3,Q10_2,Q10_1,Q10_0,Q9_3,Q9_2,Q9_1,Q9_0,Q8_3,Q8_2,Q8_1,Q8_0,Q7_3,Q7_2,Q7_1,Q7_0,Q6_3,Q6_2,Q6_1,Q6_0,Q5_3,Q5_2,Q5_1,Q5_0,Q4_3,Q4_2,Q4_1,Q4_0,Q3_3,Q3_2,Q3_1,Q3_0,Q2_3,Q2_2,Q2_1,Q2_0,Q1_3,Q1_2,Q1_1,Q1_0,Q0_3,Q0_2,Q0_1,Q0_0}
C {devices/lab_pin.sym} 390 10 0 0 {name=l_cell_Q lab=Q15_3,Q15_2,Q15_1,Q15_0,Q14_3,Q14_2,Q14_1,Q14_0,Q13_3,Q13_2,Q13_1,Q13_0,Q12_3,Q12_2,Q12_1,Q12_0,Q11_3,Q11_2,Q11_1,Q11_0,Q10_3,Q10_2,Q10_1,Q10_0,Q9_3,Q9_2,Q9_1,Q9_0,Q8_3,Q8_2,Q8_1,Q8_0,Q7_3,Q7_2,Q7_1,Q7_0,Q6_3,Q6_2,Q6_1,Q6_0,Q5_3,Q5_2,Q5_1,Q5_0,Q4_3,Q4_2,Q4_1,Q4_0,Q3_3,Q3_2,Q3_1,Q3_0,Q2_3,Q2_2,Q2_1,Q2_0,Q1_3,Q1_2,Q1_1,Q1_0,Q0_3,Q0_2,Q0_1,Q0_0}
N 390 30 420 30 {lab=QB15_3,QB15_2,QB15_1,QB15_0,QB14_3,QB14_2,QB14_1,QB14_0,QB13_3,QB13_2,QB13_1,QB13_0,QB12_3,QB12_2,QB12_1,QB12_0,QB11_3,QB11_2,QB11_1,QB11_0,QB10_3,QB10_2,QB10_1,QB10_0,QB9_3,QB9_2,QB9_1,QB9_0,QB8_3,QB8_2,QB8_1,QB8_0,QB7_3,QB7_2,QB7_1,QB7_0,QB6_3,QB6_2,QB6_1,QB6_0,QB5_3,QB5_2,QB5_1,QB5_0,QB4_3,QB4_2,QB4_1,QB4_0,QB3_3,QB3_2,QB3_1,QB3_0,QB2_3,QB2_2,QB2_1,QB2_0,QB1_3,QB1_2,QB1_1,QB1_0,QB0_3,QB0_2,QB0_1,QB0_0}
C {devices/lab_pin.sym} 390 30 0 0 {name=l_cell_QB lab=QB15_3,QB15_2,QB15_1,QB15_0,QB14_3,QB14_2,QB14_1,QB14_0,QB13_3,QB13_2,QB13_1,QB13_0,QB12_3,QB12_2,QB12_1,QB12_0,QB11_3,QB11_2,QB11_1,QB11_0,QB10_3,QB10_2,QB10_1,QB10_0,QB9_3,QB9_2,QB9_1,QB9_0,QB8_3,QB8_2,QB8_1,QB8_0,QB7_3,QB7_2,QB7_1,QB7_0,QB6_3,QB6_2,QB6_1,QB6_0,QB5_3,QB5_2,QB5_1,QB5_0,QB4_3,QB4_2,QB4_1,QB4_0,QB3_3,QB3_2,QB3_1,QB3_0,QB2_3,QB2_2,QB2_1,QB2_0,QB1_3,QB1_2,QB1_1,QB1_0,QB0_3,QB0_2,QB0_1,QB0_0}
N 620 -50 650 -50 {lab=VPWR}
C {devices/lab_pin.sym} 650 -50 0 1 {name=l_cell_VPWR lab=VPWR}
N 620 -30 650 -30 {lab=VGNDV}
C {devices/lab_pin.sym} 650 -30 0 1 {name=l_cell_VGND lab=VGNDV}
N 620 -10 650 -10 {lab=VPB}
C {devices/lab_pin.sym} 650 -10 0 1 {name=l_cell_VPB lab=VPB}
N 620 10 650 10 {lab=VGND}
C {devices/lab_pin.sym} 650 10 0 1 {name=l_cell_VNB lab=VGND}
C {wakel_tapstrip.sym} 520 200 0 0 {name=Xstrip[31:0]}
N 590 170 620 170 {lab=VPWR}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_strip_VPWR lab=VPWR}
N 590 190 620 190 {lab=VGNDV}
C {devices/lab_pin.sym} 620 190 0 1 {name=l_strip_VGND lab=VGNDV}
N 590 210 620 210 {lab=VPB}
C {devices/lab_pin.sym} 620 210 0 1 {name=l_strip_VPB lab=VPB}
N 590 230 620 230 {lab=VGND}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_strip_VNB lab=VGND}
C {wakel_precharge.sym} 1000 0 0 0 {name=Xprecharge0}
N 870 -10 900 -10 {lab=BL0}
C {devices/lab_pin.sym} 870 -10 0 0 {name=l_Xprecharge0_0 lab=BL0}
N 870 10 900 10 {lab=BLB0}
C {devices/lab_pin.sym} 870 10 0 0 {name=l_Xprecharge0_1 lab=BLB0}
N 1100 -10 1130 -10 {lab=PCHB}
C {devices/lab_pin.sym} 1130 -10 0 1 {name=l_Xprecharge0_r0 lab=PCHB}
N 1100 10 1130 10 {lab=VPWR}
C {devices/lab_pin.sym} 1130 10 0 1 {name=l_Xprecharge0_r1 lab=VPWR}
C {wakel_precharge.sym} 1420 0 0 0 {name=Xprecharge1}
N 1290 -10 1320 -10 {lab=BL1}
C {devices/lab_pin.sym} 1290 -10 0 0 {name=l_Xprecharge1_0 lab=BL1}
N 1290 10 1320 10 {lab=BLB1}
C {devices/lab_pin.sym} 1290 10 0 0 {name=l_Xprecharge1_1 lab=BLB1}
N 1520 -10 1550 -10 {lab=PCHB}
C {devices/lab_pin.sym} 1550 -10 0 1 {name=l_Xprecharge1_r0 lab=PCHB}
N 1520 10 1550 10 {lab=VPWR}
C {devices/lab_pin.sym} 1550 10 0 1 {name=l_Xprecharge1_r1 lab=VPWR}
C {wakel_precharge.sym} 1840 0 0 0 {name=Xprecharge2}
N 1710 -10 1740 -10 {lab=BL2}
C {devices/lab_pin.sym} 1710 -10 0 0 {name=l_Xprecharge2_0 lab=BL2}
N 1710 10 1740 10 {lab=BLB2}
C {devices/lab_pin.sym} 1710 10 0 0 {name=l_Xprecharge2_1 lab=BLB2}
N 1940 -10 1970 -10 {lab=PCHB}
C {devices/lab_pin.sym} 1970 -10 0 1 {name=l_Xprecharge2_r0 lab=PCHB}
N 1940 10 1970 10 {lab=VPWR}
C {devices/lab_pin.sym} 1970 10 0 1 {name=l_Xprecharge2_r1 lab=VPWR}
C {wakel_precharge.sym} 2260 0 0 0 {name=Xprecharge3}
N 2130 -10 2160 -10 {lab=BL3}
C {devices/lab_pin.sym} 2130 -10 0 0 {name=l_Xprecharge3_0 lab=BL3}
N 2130 10 2160 10 {lab=BLB3}
C {devices/lab_pin.sym} 2130 10 0 0 {name=l_Xprecharge3_1 lab=BLB3}
N 2360 -10 2390 -10 {lab=PCHB}
C {devices/lab_pin.sym} 2390 -10 0 1 {name=l_Xprecharge3_r0 lab=PCHB}
N 2360 10 2390 10 {lab=VPWR}
C {devices/lab_pin.sym} 2390 10 0 1 {name=l_Xprecharge3_r1 lab=VPWR}
C {wakel_column_mux4.sym} 1000 300 0 0 {name=Xmux}
N 870 230 900 230 {lab=BL0}
C {devices/lab_pin.sym} 870 230 0 0 {name=l_Xmux_0 lab=BL0}
N 870 250 900 250 {lab=BLB0}
C {devices/lab_pin.sym} 870 250 0 0 {name=l_Xmux_1 lab=BLB0}
N 870 270 900 270 {lab=BL1}
C {devices/lab_pin.sym} 870 270 0 0 {name=l_Xmux_2 lab=BL1}
N 870 290 900 290 {lab=BLB1}
C {devices/lab_pin.sym} 870 290 0 0 {name=l_Xmux_3 lab=BLB1}
N 870 310 900 310 {lab=BL2}
C {devices/lab_pin.sym} 870 310 0 0 {name=l_Xmux_4 lab=BL2}
N 870 330 900 330 {lab=BLB2}
C {devices/lab_pin.sym} 870 330 0 0 {name=l_Xmux_5 lab=BLB2}
N 870 350 900 350 {lab=BL3}
C {devices/lab_pin.sym} 870 350 0 0 {name=l_Xmux_6 lab=BL3}
N 870 370 900 370 {lab=BLB3}
C {devices/lab_pin.sym} 870 370 0 0 {name=l_Xmux_7 lab=BLB3}
N 1100 230 1130 230 {lab=SEL0}
C {devices/lab_pin.sym} 1130 230 0 1 {name=l_Xmux_r0 lab=SEL0}
N 1100 250 1130 250 {lab=SEL1}
C {devices/lab_pin.sym} 1130 250 0 1 {name=l_Xmux_r1 lab=SEL1}
N 1100 270 1130 270 {lab=SEL2}
C {devices/lab_pin.sym} 1130 270 0 1 {name=l_Xmux_r2 lab=SEL2}
N 1100 290 1130 290 {lab=SEL3}
C {devices/lab_pin.sym} 1130 290 0 1 {name=l_Xmux_r3 lab=SEL3}
N 1100 310 1130 310 {lab=DL}
C {devices/lab_pin.sym} 1130 310 0 1 {name=l_Xmux_r4 lab=DL}
N 1100 330 1130 330 {lab=DLB}
C {devices/lab_pin.sym} 1130 330 0 1 {name=l_Xmux_r5 lab=DLB}
N 1100 350 1130 350 {lab=VPWR}
C {devices/lab_pin.sym} 1130 350 0 1 {name=l_Xmux_r6 lab=VPWR}
N 1100 370 1130 370 {lab=VGND}
C {devices/lab_pin.sym} 1130 370 0 1 {name=l_Xmux_r7 lab=VGND}
C {wakel_sense_amp.sym} 1420 300 0 0 {name=Xsense}
N 1290 270 1320 270 {lab=DL}
C {devices/lab_pin.sym} 1290 270 0 0 {name=l_Xsense_0 lab=DL}
N 1290 290 1320 290 {lab=DLB}
C {devices/lab_pin.sym} 1290 290 0 0 {name=l_Xsense_1 lab=DLB}
N 1290 310 1320 310 {lab=SAE}
C {devices/lab_pin.sym} 1290 310 0 0 {name=l_Xsense_2 lab=SAE}
N 1290 330 1320 330 {lab=PCHB}
C {devices/lab_pin.sym} 1290 330 0 0 {name=l_Xsense_3 lab=PCHB}
N 1520 270 1550 270 {lab=DOUT}
C {devices/lab_pin.sym} 1550 270 0 1 {name=l_Xsense_r0 lab=DOUT}
N 1520 290 1550 290 {lab=VPWR}
C {devices/lab_pin.sym} 1550 290 0 1 {name=l_Xsense_r1 lab=VPWR}
N 1520 310 1550 310 {lab=VGND}
C {devices/lab_pin.sym} 1550 310 0 1 {name=l_Xsense_r2 lab=VGND}
C {wakel_write_driver.sym} 1840 300 0 0 {name=Xwrite}
N 1710 280 1740 280 {lab=DIN}
C {devices/lab_pin.sym} 1710 280 0 0 {name=l_Xwrite_0 lab=DIN}
N 1710 300 1740 300 {lab=WE}
C {devices/lab_pin.sym} 1710 300 0 0 {name=l_Xwrite_1 lab=WE}
N 1710 320 1740 320 {lab=DL}
C {devices/lab_pin.sym} 1710 320 0 0 {name=l_Xwrite_2 lab=DL}
N 1940 280 1970 280 {lab=DLB}
C {devices/lab_pin.sym} 1970 280 0 1 {name=l_Xwrite_r0 lab=DLB}
N 1940 300 1970 300 {lab=VPWR}
C {devices/lab_pin.sym} 1970 300 0 1 {name=l_Xwrite_r1 lab=VPWR}
N 1940 320 1970 320 {lab=VGND}
C {devices/lab_pin.sym} 1970 320 0 1 {name=l_Xwrite_r2 lab=VGND}
