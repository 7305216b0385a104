v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* wakel_sense_amp.sym
* Symbol of the latch sense amplifier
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
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=DL dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=DLB dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=SAE dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=PCHB dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=DOUT dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=VPWR dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=VGND dir=inout}
T {DL} -75 -34 0 0 0.2 0.2 {}
T {DLB} -75 -14 0 0 0.2 0.2 {}
T {SAE} -75 6 0 0 0.2 0.2 {}
T {PCHB} -75 26 0 0 0.2 0.2 {}
T {DOUT} 75 -34 0 1 0.2 0.2 {}
T {VPWR} 75 -14 0 1 0.2 0.2 {}
T {VGND} 75 6 0 1 0.2 0.2 {}
T {@symname} -75 55 0 0 0.25 0.25 {}
T {@name} -75 -75 0 0 0.25 0.25 {}
