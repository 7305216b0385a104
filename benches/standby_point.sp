* wakel_core16x16 operating point in standby
* ==============================================================================
* standby_point.sp
* Standby current of the core, behind its footer or on ground
* ==============================================================================

* benches/standby.tcl puts the header, the cells and the instances ahead of
* this text, and names the curve file in .spiceinit. Behind the footer
* VGNDV is free and has a nodeset at the settled value, and with VGNDV on
* ground the footer's sources are left unloaded. Every net's main node has
* a nodeset at its standby level. ngspice's stepping settles the cells at
* Q = QB, so it is switched off and a point that Newton does not find stops
* the run.

* abstol is 1e-14, not the 1e-21 of the cut cells' sweep, because a supply
* current of some 0.1 pA at sf, fed through the core's ohm-sized rail
* wiring, is resolved only to about 1e-14 A, and Newton did not converge on
* it. Every node voltage must still settle to vntol.
.options gmin=1e-18 abstol=1e-14 klu

* Every supply of the core and of the footer cell has its own source
VPWR  vpwr 0 {vdd}
VPB   vpb  0 {vdd}
VBL   vbl  0 {vdd}
VFP   vfp  0 {vdd}
VSTBY stby 0 {vdd}

* A source that nothing loads, swept over three points so that the
* operating point is written like a curve
VSPARE spare 0 0

.control
set wr_singlescale
set wr_vecnames
optran 1 0 0 0 10u 0
dc VSPARE 0 2m 1m
wrdata $curve $probes
echo "done"
quit 0
.endc

.end
