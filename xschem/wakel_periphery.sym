v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_periphery.sym
* Symbol of the periphery under 2 columns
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
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BL0 dir=inout}
T {BL0} -75 -64 0 0 0.2 0.2 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BLB0 dir=inout}
T {BLB0} -75 -44 0 0 0.2 0.2 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BL1 dir=inout}
T {BL1} -75 -24 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=BLB1 dir=inout}
T {BLB1} -75 -4 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PCHB dir=inout}
T {PCHB} -75 16 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SEL0 dir=inout}
T {SEL0} -75 36 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SEL1 dir=inout}
T {SEL1} -75 56 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=SAE dir=inout}
T {SAE} 75 -64 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=WE dir=inout}
T {WE} 75 -44 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DIN dir=inout}
T {DIN} 75 -24 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=DOUT dir=inout}
T {DOUT} 75 -4 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VPWR dir=inout}
T {VPWR} 75 16 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VGND dir=inout}
T {VGND} 75 36 0 1 0.2 0.2 {}
T {@symname} -75 95 0 0 0.25 0.25 {}
T {@name} -75 -115 0 0 0.25 0.25 {}
