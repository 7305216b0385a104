v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_array4x4.sym
* Symbol of the 4x4 bitcell tile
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
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 120 {}
L 4 -80 120 80 120 {}
L 4 -80 -140 -80 120 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=BL0 dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=BLB0 dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=BL1 dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BLB1 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BL2 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BLB2 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=BL3 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=BLB3 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=WL0 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=WL1 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=WL2 dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=WL3 dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=VPWR dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=VGND dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=VPB dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=VNB dir=inout}
T {BL0} -75 -124 0 0 0.2 0.2 {}
T {BLB0} -75 -104 0 0 0.2 0.2 {}
T {BL1} -75 -84 0 0 0.2 0.2 {}
T {BLB1} -75 -64 0 0 0.2 0.2 {}
T {BL2} -75 -44 0 0 0.2 0.2 {}
T {BLB2} -75 -24 0 0 0.2 0.2 {}
T {BL3} -75 -4 0 0 0.2 0.2 {}
T {BLB3} -75 16 0 0 0.2 0.2 {}
T {WL0} -75 36 0 0 0.2 0.2 {}
T {WL1} -75 56 0 0 0.2 0.2 {}
T {WL2} -75 76 0 0 0.2 0.2 {}
T {WL3} -75 96 0 0 0.2 0.2 {}
T {VPWR} 75 -124 0 1 0.2 0.2 {}
T {VGND} 75 -104 0 1 0.2 0.2 {}
T {VPB} 75 -84 0 1 0.2 0.2 {}
T {VNB} 75 -64 0 1 0.2 0.2 {}
T {@symname} -75 125 0 0 0.25 0.25 {}
T {@name} -75 -165 0 0 0.25 0.25 {}
