magic
tech sky130A
magscale 1 2
<< labels >>
rlabel metal2 0 0 34 34 0 BL0
rlabel metal2 0 100 34 134 0 BL1
rlabel metal2 0 200 34 234 0 BLB0
rlabel metal2 0 300 34 334 0 BLB1
rlabel metal2 0 400 34 434 0 DL
rlabel metal2 0 500 34 534 0 DLB
rlabel metal2 0 600 34 634 0 Q0_0
rlabel metal2 0 700 34 734 0 Q0_1
rlabel metal2 0 800 34 834 0 Q10_0
rlabel metal2 0 900 34 934 0 Q10_1
rlabel metal2 0 1000 34 1034 0 Q11_0
rlabel metal2 0 1100 34 1134 0 Q11_1
rlabel metal2 0 1200 34 1234 0 Q12_0
rlabel metal2 0 1300 34 1334 0 Q12_1
rlabel metal2 0 1400 34 1434 0 Q13_0
rlabel metal2 0 1500 34 1534 0 Q13_1
rlabel metal2 0 1600 34 1634 0 Q14_0
rlabel metal2 0 1700 34 1734 0 Q14_1
rlabel metal2 0 1800 34 1834 0 Q15_0
rlabel metal2 0 1900 34 1934 0 Q15_1
rlabel metal2 0 2000 34 2034 0 Q1_0
rlabel metal2 0 2100 34 2134 0 Q1_1
rlabel metal2 0 2200 34 2234 0 Q2_0
rlabel metal2 0 2300 34 2334 0 Q2_1
rlabel metal2 0 2400 34 2434 0 Q3_0
rlabel metal2 0 2500 34 2534 0 Q3_1
rlabel metal2 0 2600 34 2634 0 Q4_0
rlabel metal2 0 2700 34 2734 0 Q4_1
rlabel metal2 0 2800 34 2834 0 Q5_0
rlabel metal2 0 2900 34 2934 0 Q5_1
rlabel metal2 0 3000 34 3034 0 Q6_0
rlabel metal2 0 3100 34 3134 0 Q6_1
rlabel metal2 0 3200 34 3234 0 Q7_0
rlabel metal2 0 3300 34 3334 0 Q7_1
rlabel metal2 0 3400 34 3434 0 Q8_0
rlabel metal2 0 3500 34 3534 0 Q8_1
rlabel metal2 0 3600 34 3634 0 Q9_0
rlabel metal2 0 3700 34 3734 0 Q9_1
rlabel metal2 0 3800 34 3834 0 QB0_0
rlabel metal2 0 3900 34 3934 0 QB0_1
rlabel metal2 0 4000 34 4034 0 QB10_0
rlabel metal2 0 4100 34 4134 0 QB10_1
rlabel metal2 0 4200 34 4234 0 QB11_0
rlabel metal2 0 4300 34 4334 0 QB11_1
rlabel metal2 0 4400 34 4434 0 QB12_0
rlabel metal2 0 4500 34 4534 0 QB12_1
rlabel metal2 0 4600 34 4634 0 QB13_0
rlabel metal2 0 4700 34 4734 0 QB13_1
rlabel metal2 0 4800 34 4834 0 QB14_0
rlabel metal2 0 4900 34 4934 0 QB14_1
rlabel metal2 0 5000 34 5034 0 QB15_0
rlabel metal2 0 5100 34 5134 0 QB15_1
rlabel metal2 0 5200 34 5234 0 QB1_0
rlabel metal2 0 5300 34 5334 0 QB1_1
rlabel metal2 0 5400 34 5434 0 QB2_0
rlabel metal2 0 5500 34 5534 0 QB2_1
rlabel metal2 0 5600 34 5634 0 QB3_0
rlabel metal2 0 5700 34 5734 0 QB3_1
rlabel metal2 0 5800 34 5834 0 QB4_0
rlabel metal2 0 5900 34 5934 0 QB4_1
rlabel metal2 0 6000 34 6034 0 QB5_0
rlabel metal2 0 6100 34 6134 0 QB5_1
rlabel metal2 0 6200 34 6234 0 QB6_0
rlabel metal2 0 6300 34 6334 0 QB6_1
rlabel metal2 0 6400 34 6434 0 QB7_0
rlabel metal2 0 6500 34 6534 0 QB7_1
rlabel metal2 0 6600 34 6634 0 QB8_0
rlabel metal2 0 6700 34 6734 0 QB8_1
rlabel metal2 0 6800 34 6834 0 QB9_0
rlabel metal2 0 6900 34 6934 0 QB9_1
