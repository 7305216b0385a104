v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_precharge.sym
* Symbol of the bit-line precharge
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
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BL dir=inout}
T {BL} -75 -14 0 0 0.2 0.2 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=BLB dir=inout}
T {BLB} -75 6 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=PCHB dir=inout}
T {PCHB} 75 -14 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VPWR dir=inout}
T {VPWR} 75 6 0 1 0.2 0.2 {}
T {@symname} -75 45 0 0 0.25 0.25 {}
T {@name} -75 -65 0 0 0.25 0.25 {}
