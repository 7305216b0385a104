v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_pair.sym
* Symbol of the cross-coupled inverter pair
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
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=Q dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=QB dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=VPWR dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=VGND dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=VPB dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=VNB dir=inout}
T {Q} -75 -34 0 0 0.2 0.2 {}
T {QB} -75 -14 0 0 0.2 0.2 {}
T {VPWR} 75 -34 0 1 0.2 0.2 {}
T {VGND} 75 -14 0 1 0.2 0.2 {}
T {VPB} 75 6 0 1 0.2 0.2 {}
T {VNB} 75 26 0 1 0.2 0.2 {}
T {@symname} -75 55 0 0 0.25 0.25 {}
T {@name} -75 -75 0 0 0.25 0.25 {}
