v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_write_driver.sym
* Symbol of the write driver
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
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=DIN dir=inout}
T {DIN} -75 -24 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=WE dir=inout}
T {WE} -75 -4 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DL dir=inout}
T {DL} -75 16 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DLB dir=inout}
T {DLB} 75 -24 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VPWR dir=inout}
T {VPWR} 75 -4 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VGND dir=inout}
T {VGND} 75 16 0 1 0.2 0.2 {}
T {@symname} -75 55 0 0 0.25 0.25 {}
T {@name} -75 -75 0 0 0.25 0.25 {}
