v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_tapstrip.sym
* Symbol of the well and substrate tap strip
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
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 50 -30 70 -30 {}
L 4 50 -10 70 -10 {}
L 4 50 10 70 10 {}
L 4 50 30 70 30 {}
B 5 67.5 -32.5 72.5 -27.5 {name=VPWR dir=inout}
B 5 67.5 -12.5 72.5 -7.5 {name=VGND dir=inout}
B 5 67.5 7.5 72.5 12.5 {name=VPB dir=inout}
B 5 67.5 27.5 72.5 32.5 {name=VNB dir=inout}
T {VPWR} 45 -34 0 1 0.2 0.2 {}
T {VGND} 45 -14 0 1 0.2 0.2 {}
T {VPB} 45 6 0 1 0.2 0.2 {}
T {VNB} 45 26 0 1 0.2 0.2 {}
T {@symname} -45 55 0 0 0.25 0.25 {}
T {@name} -45 -75 0 0 0.25 0.25 {}
