magic
tech sky130A
magscale 1 2
<< labels >>
rlabel metal2 0 0 34 34 0 bl0
rlabel metal2 0 100 34 134 0 bl1
rlabel metal2 0 200 34 234 0 blb0
rlabel metal2 0 300 34 334 0 blb1
rlabel metal2 0 400 34 434 0 dl
rlabel metal2 0 500 34 534 0 dlb
rlabel metal2 0 600 34 634 0 q0_0
rlabel metal2 0 700 34 734 0 q0_1
rlabel metal2 0 800 34 834 0 q10_0
rlabel metal2 0 900 34 934 0 q10_1
rlabel metal2 0 1000 34 1034 0 q11_0
rlabel metal2 0 1100 34 1134 0 q11_1
rlabel metal2 0 1200 34 1234 0 q12_0
rlabel metal2 0 1300 34 1334 0 q12_1
rlabel metal2 0 1400 34 1434 0 q13_0
rlabel metal2 0 1500 34 1534 0 q13_1
rlabel metal2 0 1600 34 1634 0 q14_0
rlabel metal2 0 1700 34 1734 0 q14_1
rlabel metal2 0 1800 34 1834 0 q15_0
rlabel metal2 0 1900 34 1934 0 q15_1
rlabel metal2 0 2000 34 2034 0 q1_0
rlabel metal2 0 2100 34 2134 0 q1_1
rlabel metal2 0 2200 34 2234 0 q2_0
rlabel metal2 0 2300 34 2334 0 q2_1
rlabel metal2 0 2400 34 2434 0 q3_0
rlabel metal2 0 2500 34 2534 0 q3_1
rlabel metal2 0 2600 34 2634 0 q4_0
rlabel metal2 0 2700 34 2734 0 q4_1
rlabel metal2 0 2800 34 2834 0 q5_0
rlabel metal2 0 2900 34 2934 0 q5_1
rlabel metal2 0 3000 34 3034 0 q6_0
rlabel metal2 0 3100 34 3134 0 q6_1
rlabel metal2 0 3200 34 3234 0 q7_0
rlabel metal2 0 3300 34 3334 0 q7_1
rlabel metal2 0 3400 34 3434 0 q8_0
rlabel metal2 0 3500 34 3534 0 q8_1
rlabel metal2 0 3600 34 3634 0 q9_0
rlabel metal2 0 3700 34 3734 0 q9_1
rlabel metal2 0 3800 34 3834 0 qb0_0
rlabel metal2 0 3900 34 3934 0 qb0_1
rlabel metal2 0 4000 34 4034 0 qb10_0
rlabel metal2 0 4100 34 4134 0 qb10_1
rlabel metal2 0 4200 34 4234 0 qb11_0
rlabel metal2 0 4300 34 4334 0 qb11_1
rlabel metal2 0 4400 34 4434 0 qb12_0
rlabel metal2 0 4500 34 4534 0 qb12_1
rlabel metal2 0 4600 34 4634 0 qb13_0
rlabel metal2 0 4700 34 4734 0 qb13_1
rlabel metal2 0 4800 34 4834 0 qb14_0
rlabel metal2 0 4900 34 4934 0 qb14_1
rlabel metal2 0 5000 34 5034 0 qb15_0
rlabel metal2 0 5100 34 5134 0 qb15_1
rlabel metal2 0 5200 34 5234 0 qb1_0
rlabel metal2 0 5300 34 5334 0 qb1_1
rlabel metal2 0 5400 34 5434 0 qb2_0
rlabel metal2 0 5500 34 5534 0 qb2_1
rlabel metal2 0 5600 34 5634 0 qb3_0
rlabel metal2 0 5700 34 5734 0 qb3_1
rlabel metal2 0 5800 34 5834 0 qb4_0
rlabel metal2 0 5900 34 5934 0 qb4_1
rlabel metal2 0 6000 34 6034 0 qb5_0
rlabel metal2 0 6100 34 6134 0 qb5_1
rlabel metal2 0 6200 34 6234 0 qb6_0
rlabel metal2 0 6300 34 6334 0 qb6_1
rlabel metal2 0 6400 34 6434 0 qb7_0
rlabel metal2 0 6500 34 6534 0 qb7_1
rlabel metal2 0 6600 34 6634 0 qb8_0
rlabel metal2 0 6700 34 6734 0 qb8_1
rlabel metal2 0 6800 34 6834 0 qb9_0
rlabel metal2 0 6900 34 6934 0 qb9_1
<< end >>
