v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_footer.sym
* Symbol of the gated-ground footer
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
B 5 -102.5 -12.5 -97.5 -7.5 {name=STBY dir=inout}
T {STBY} -75 -14 0 0 0.2 0.2 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VGNDV dir=inout}
T {VGNDV} -75 6 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VGND dir=inout}
T {VGND} 75 -14 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VPWR dir=inout}
T {VPWR} 75 6 0 1 0.2 0.2 {}
T {@symname} -75 45 0 0 0.25 0.25 {}
T {@name} -75 -65 0 0 0.25 0.25 {}
