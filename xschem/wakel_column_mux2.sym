v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_column_mux2.sym
* Symbol of the 2:1 column mux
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
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BL0 dir=inout}
T {BL0} -75 -44 0 0 0.2 0.2 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BLB0 dir=inout}
T {BLB0} -75 -24 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=BL1 dir=inout}
T {BL1} -75 -4 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BLB1 dir=inout}
T {BLB1} -75 16 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SEL0 dir=inout}
T {SEL0} -75 36 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SEL1 dir=inout}
T {SEL1} 75 -44 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DL dir=inout}
T {DL} 75 -24 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=DLB dir=inout}
T {DLB} 75 -4 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VPWR dir=inout}
T {VPWR} 75 16 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VGND dir=inout}
T {VGND} 75 36 0 1 0.2 0.2 {}
T {@symname} -75 75 0 0 0.25 0.25 {}
T {@name} -75 -95 0 0 0.25 0.25 {}
