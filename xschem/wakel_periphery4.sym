v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_periphery4.sym
* Symbol of the periphery under 4 columns
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 -80 -90 -100 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=BL0 dir=inout}
T {BL0} -75 -94 0 0 0.2 0.2 {}
L 4 -80 -70 -100 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=BLB0 dir=inout}
T {BLB0} -75 -74 0 0 0.2 0.2 {}
L 4 -80 -50 -100 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=BL1 dir=inout}
T {BL1} -75 -54 0 0 0.2 0.2 {}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=BLB1 dir=inout}
T {BLB1} -75 -34 0 0 0.2 0.2 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BL2 dir=inout}
T {BL2} -75 -14 0 0 0.2 0.2 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=BLB2 dir=inout}
T {BLB2} -75 6 0 0 0.2 0.2 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=BL3 dir=inout}
T {BL3} -75 26 0 0 0.2 0.2 {}
L 4 -80 50 -100 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=BLB3 dir=inout}
T {BLB3} -75 46 0 0 0.2 0.2 {}
L 4 -80 70 -100 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=PCHB dir=inout}
T {PCHB} -75 66 0 0 0.2 0.2 {}
L 4 -80 90 -100 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=SEL0 dir=inout}
T {SEL0} -75 86 0 0 0.2 0.2 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=SEL1 dir=inout}
T {SEL1} 75 -94 0 1 0.2 0.2 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=SEL2 dir=inout}
T {SEL2} 75 -74 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=SEL3 dir=inout}
T {SEL3} 75 -54 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=SAE dir=inout}
T {SAE} 75 -34 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=WE dir=inout}
T {WE} 75 -14 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=DIN dir=inout}
T {DIN} 75 6 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=DOUT dir=inout}
T {DOUT} 75 26 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VPWR dir=inout}
T {VPWR} 75 46 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=VGND dir=inout}
T {VGND} 75 66 0 1 0.2 0.2 {}
T {@symname} -75 125 0 0 0.25 0.25 {}
T {@name} -75 -145 0 0 0.25 0.25 {}
