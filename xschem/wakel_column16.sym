v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_column16.sym
* Symbol of the 16-row column of one data bit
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
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 160 {}
L 4 -80 160 80 160 {}
L 4 -80 -180 -80 160 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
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
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 80 -160 100 -160 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=WL0 dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=WL1 dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=WL2 dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=WL3 dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=WL4 dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=WL5 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WL6 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WL7 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=WL8 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=WL9 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=WL10 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=WL11 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=WL12 dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=WL13 dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=WL14 dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=WL15 dir=inout}
B 5 97.5 -162.5 102.5 -157.5 {name=PCHB dir=inout}
B 5 97.5 -142.5 102.5 -137.5 {name=SEL0 dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=SEL1 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=SAE dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=WE dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=DIN dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=DOUT dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VPWR dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VGND dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VGNDV dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VPB dir=inout}
T {WL0} -75 -164 0 0 0.2 0.2 {}
T {WL1} -75 -144 0 0 0.2 0.2 {}
T {WL2} -75 -124 0 0 0.2 0.2 {}
T {WL3} -75 -104 0 0 0.2 0.2 {}
T {WL4} -75 -84 0 0 0.2 0.2 {}
T {WL5} -75 -64 0 0 0.2 0.2 {}
T {WL6} -75 -44 0 0 0.2 0.2 {}
T {WL7} -75 -24 0 0 0.2 0.2 {}
T {WL8} -75 -4 0 0 0.2 0.2 {}
T {WL9} -75 16 0 0 0.2 0.2 {}
T {WL10} -75 36 0 0 0.2 0.2 {}
T {WL11} -75 56 0 0 0.2 0.2 {}
T {WL12} -75 76 0 0 0.2 0.2 {}
T {WL13} -75 96 0 0 0.2 0.2 {}
T {WL14} -75 116 0 0 0.2 0.2 {}
T {WL15} -75 136 0 0 0.2 0.2 {}
T {PCHB} 75 -164 0 1 0.2 0.2 {}
T {SEL0} 75 -144 0 1 0.2 0.2 {}
T {SEL1} 75 -124 0 1 0.2 0.2 {}
T {SAE} 75 -104 0 1 0.2 0.2 {}
T {WE} 75 -84 0 1 0.2 0.2 {}
T {DIN} 75 -64 0 1 0.2 0.2 {}
T {DOUT} 75 -44 0 1 0.2 0.2 {}
T {VPWR} 75 -24 0 1 0.2 0.2 {}
T {VGND} 75 -4 0 1 0.2 0.2 {}
T {VGNDV} 75 16 0 1 0.2 0.2 {}
T {VPB} 75 36 0 1 0.2 0.2 {}
T {@symname} -75 165 0 0 0.25 0.25 {}
T {@name} -75 -205 0 0 0.25 0.25 {}
