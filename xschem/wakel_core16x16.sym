v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_core16x16.sym
* Symbol of the 16x16 bitcell core, written by wakel_core16x16.tcl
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
L 4 -80 -500 80 -500 {}
L 4 80 -500 80 480 {}
L 4 -80 480 80 480 {}
L 4 -80 -500 -80 480 {}
L 4 -100 -480 -80 -480 {}
L 4 -100 -460 -80 -460 {}
L 4 -100 -440 -80 -440 {}
L 4 -100 -420 -80 -420 {}
L 4 -100 -400 -80 -400 {}
L 4 -100 -380 -80 -380 {}
L 4 -100 -360 -80 -360 {}
L 4 -100 -340 -80 -340 {}
L 4 -100 -320 -80 -320 {}
L 4 -100 -300 -80 -300 {}
L 4 -100 -280 -80 -280 {}
L 4 -100 -260 -80 -260 {}
L 4 -100 -240 -80 -240 {}
L 4 -100 -220 -80 -220 {}
L 4 -100 -200 -80 -200 {}
L 4 -100 -180 -80 -180 {}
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
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
L 4 -100 240 -80 240 {}
L 4 -100 260 -80 260 {}
L 4 -100 280 -80 280 {}
L 4 -100 300 -80 300 {}
L 4 -100 320 -80 320 {}
L 4 -100 340 -80 340 {}
L 4 -100 360 -80 360 {}
L 4 -100 380 -80 380 {}
L 4 -100 400 -80 400 {}
L 4 -100 420 -80 420 {}
L 4 -100 440 -80 440 {}
L 4 -100 460 -80 460 {}
L 4 80 -480 100 -480 {}
L 4 80 -460 100 -460 {}
L 4 80 -440 100 -440 {}
L 4 80 -420 100 -420 {}
B 5 -102.5 -482.5 -97.5 -477.5 {name=BL0 dir=inout}
B 5 -102.5 -462.5 -97.5 -457.5 {name=BLB0 dir=inout}
B 5 -102.5 -442.5 -97.5 -437.5 {name=BL1 dir=inout}
B 5 -102.5 -422.5 -97.5 -417.5 {name=BLB1 dir=inout}
B 5 -102.5 -402.5 -97.5 -397.5 {name=BL2 dir=inout}
B 5 -102.5 -382.5 -97.5 -377.5 {name=BLB2 dir=inout}
B 5 -102.5 -362.5 -97.5 -357.5 {name=BL3 dir=inout}
B 5 -102.5 -342.5 -97.5 -337.5 {name=BLB3 dir=inout}
B 5 -102.5 -322.5 -97.5 -317.5 {name=BL4 dir=inout}
B 5 -102.5 -302.5 -97.5 -297.5 {name=BLB4 dir=inout}
B 5 -102.5 -282.5 -97.5 -277.5 {name=BL5 dir=inout}
B 5 -102.5 -262.5 -97.5 -257.5 {name=BLB5 dir=inout}
B 5 -102.5 -242.5 -97.5 -237.5 {name=BL6 dir=inout}
B 5 -102.5 -222.5 -97.5 -217.5 {name=BLB6 dir=inout}
B 5 -102.5 -202.5 -97.5 -197.5 {name=BL7 dir=inout}
B 5 -102.5 -182.5 -97.5 -177.5 {name=BLB7 dir=inout}
B 5 -102.5 -162.5 -97.5 -157.5 {name=BL8 dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=BLB8 dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=BL9 dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=BLB9 dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=BL10 dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BLB10 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BL11 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BLB11 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=BL12 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=BLB12 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=BL13 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=BLB13 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=BL14 dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=BLB14 dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=BL15 dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=BLB15 dir=inout}
B 5 -102.5 157.5 -97.5 162.5 {name=WL0 dir=inout}
B 5 -102.5 177.5 -97.5 182.5 {name=WL1 dir=inout}
B 5 -102.5 197.5 -97.5 202.5 {name=WL2 dir=inout}
B 5 -102.5 217.5 -97.5 222.5 {name=WL3 dir=inout}
B 5 -102.5 237.5 -97.5 242.5 {name=WL4 dir=inout}
B 5 -102.5 257.5 -97.5 262.5 {name=WL5 dir=inout}
B 5 -102.5 277.5 -97.5 282.5 {name=WL6 dir=inout}
B 5 -102.5 297.5 -97.5 302.5 {name=WL7 dir=inout}
B 5 -102.5 317.5 -97.5 322.5 {name=WL8 dir=inout}
B 5 -102.5 337.5 -97.5 342.5 {name=WL9 dir=inout}
B 5 -102.5 357.5 -97.5 362.5 {name=WL10 dir=inout}
B 5 -102.5 377.5 -97.5 382.5 {name=WL11 dir=inout}
B 5 -102.5 397.5 -97.5 402.5 {name=WL12 dir=inout}
B 5 -102.5 417.5 -97.5 422.5 {name=WL13 dir=inout}
B 5 -102.5 437.5 -97.5 442.5 {name=WL14 dir=inout}
B 5 -102.5 457.5 -97.5 462.5 {name=WL15 dir=inout}
B 5 97.5 -482.5 102.5 -477.5 {name=VPWR dir=inout}
B 5 97.5 -462.5 102.5 -457.5 {name=VGNDV dir=inout}
B 5 97.5 -442.5 102.5 -437.5 {name=VPB dir=inout}
B 5 97.5 -422.5 102.5 -417.5 {name=VNB dir=inout}
T {BL0} -75 -484 0 0 0.2 0.2 {}
T {BLB0} -75 -464 0 0 0.2 0.2 {}
T {BL1} -75 -444 0 0 0.2 0.2 {}
T {BLB1} -75 -424 0 0 0.2 0.2 {}
T {BL2} -75 -404 0 0 0.2 0.2 {}
T {BLB2} -75 -384 0 0 0.2 0.2 {}
T {BL3} -75 -364 0 0 0.2 0.2 {}
T {BLB3} -75 -344 0 0 0.2 0.2 {}
T {BL4} -75 -324 0 0 0.2 0.2 {}
T {BLB4} -75 -304 0 0 0.2 0.2 {}
T {BL5} -75 -284 0 0 0.2 0.2 {}
T {BLB5} -75 -264 0 0 0.2 0.2 {}
T {BL6} -75 -244 0 0 0.2 0.2 {}
T {BLB6} -75 -224 0 0 0.2 0.2 {}
T {BL7} -75 -204 0 0 0.2 0.2 {}
T {BLB7} -75 -184 0 0 0.2 0.2 {}
T {BL8} -75 -164 0 0 0.2 0.2 {}
T {BLB8} -75 -144 0 0 0.2 0.2 {}
T {BL9} -75 -124 0 0 0.2 0.2 {}
T {BLB9} -75 -104 0 0 0.2 0.2 {}
T {BL10} -75 -84 0 0 0.2 0.2 {}
T {BLB10} -75 -64 0 0 0.2 0.2 {}
T {BL11} -75 -44 0 0 0.2 0.2 {}
T {BLB11} -75 -24 0 0 0.2 0.2 {}
T {BL12} -75 -4 0 0 0.2 0.2 {}
T {BLB12} -75 16 0 0 0.2 0.2 {}
T {BL13} -75 36 0 0 0.2 0.2 {}
T {BLB13} -75 56 0 0 0.2 0.2 {}
T {BL14} -75 76 0 0 0.2 0.2 {}
T {BLB14} -75 96 0 0 0.2 0.2 {}
T {BL15} -75 116 0 0 0.2 0.2 {}
T {BLB15} -75 136 0 0 0.2 0.2 {}
T {WL0} -75 156 0 0 0.2 0.2 {}
T {WL1} -75 176 0 0 0.2 0.2 {}
T {WL2} -75 196 0 0 0.2 0.2 {}
T {WL3} -75 216 0 0 0.2 0.2 {}
T {WL4} -75 236 0 0 0.2 0.2 {}
T {WL5} -75 256 0 0 0.2 0.2 {}
T {WL6} -75 276 0 0 0.2 0.2 {}
T {WL7} -75 296 0 0 0.2 0.2 {}
T {WL8} -75 316 0 0 0.2 0.2 {}
T {WL9} -75 336 0 0 0.2 0.2 {}
T {WL10} -75 356 0 0 0.2 0.2 {}
T {WL11} -75 376 0 0 0.2 0.2 {}
T {WL12} -75 396 0 0 0.2 0.2 {}
T {WL13} -75 416 0 0 0.2 0.2 {}
T {WL14} -75 436 0 0 0.2 0.2 {}
T {WL15} -75 456 0 0 0.2 0.2 {}
T {VPWR} 75 -484 0 1 0.2 0.2 {}
T {VGNDV} 75 -464 0 1 0.2 0.2 {}
T {VPB} 75 -444 0 1 0.2 0.2 {}
T {VNB} 75 -424 0 1 0.2 0.2 {}
T {@symname} -75 485 0 0 0.25 0.25 {}
T {@name} -75 -525 0 0 0.25 0.25 {}
