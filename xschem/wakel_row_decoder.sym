v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_row_decoder.sym
* Symbol of the row decoder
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
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 -100 -110 -120 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=ADDR1 dir=inout}
T {ADDR1} -95 -114 0 0 0.2 0.2 {}
L 4 -100 -90 -120 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=ADDR2 dir=inout}
T {ADDR2} -95 -94 0 0 0.2 0.2 {}
L 4 -100 -70 -120 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=ADDR3 dir=inout}
T {ADDR3} -95 -74 0 0 0.2 0.2 {}
L 4 -100 -50 -120 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=ADDR4 dir=inout}
T {ADDR4} -95 -54 0 0 0.2 0.2 {}
L 4 -100 -30 -120 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=WLEN dir=inout}
T {WLEN} -95 -34 0 0 0.2 0.2 {}
L 4 -100 -10 -120 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=WL0 dir=inout}
T {WL0} -95 -14 0 0 0.2 0.2 {}
L 4 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=WL1 dir=inout}
T {WL1} -95 6 0 0 0.2 0.2 {}
L 4 -100 30 -120 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=WL2 dir=inout}
T {WL2} -95 26 0 0 0.2 0.2 {}
L 4 -100 50 -120 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=WL3 dir=inout}
T {WL3} -95 46 0 0 0.2 0.2 {}
L 4 -100 70 -120 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=WL4 dir=inout}
T {WL4} -95 66 0 0 0.2 0.2 {}
L 4 -100 90 -120 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=WL5 dir=inout}
T {WL5} -95 86 0 0 0.2 0.2 {}
L 4 -100 110 -120 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=WL6 dir=inout}
T {WL6} -95 106 0 0 0.2 0.2 {}
L 4 100 -110 120 -110 {}
B 5 117.5 -112.5 122.5 -107.5 {name=WL7 dir=inout}
T {WL7} 95 -114 0 1 0.2 0.2 {}
L 4 100 -90 120 -90 {}
B 5 117.5 -92.5 122.5 -87.5 {name=WL8 dir=inout}
T {WL8} 95 -94 0 1 0.2 0.2 {}
L 4 100 -70 120 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=WL9 dir=inout}
T {WL9} 95 -74 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=WL10 dir=inout}
T {WL10} 95 -54 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=WL11 dir=inout}
T {WL11} 95 -34 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=WL12 dir=inout}
T {WL12} 95 -14 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=WL13 dir=inout}
T {WL13} 95 6 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=WL14 dir=inout}
T {WL14} 95 26 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=WL15 dir=inout}
T {WL15} 95 46 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=VPWR dir=inout}
T {VPWR} 95 66 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=VGND dir=inout}
T {VGND} 95 86 0 1 0.2 0.2 {}
T {@symname} -95 135 0 0 0.25 0.25 {}
T {@name} -95 -155 0 0 0.25 0.25 {}
