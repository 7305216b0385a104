* wakel_core16x16 behind wakel_footer, operating point in standby
* ==============================================================================
* standby_point.sp
* Standby current of the core and the whole footer cell
* ==============================================================================

* benches/standby.tcl puts the header and the cells ahead of this text, and
* writes the core and footer instances, with a nodeset of every node at its
* standby level and of VGNDV at the settled value, into
* standby_point_dut.spice. VGNDV is free. ngspice's stepping settles the
* cells at Q = QB, so it is switched off and a point that Newton does not
* find stops the run.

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

.include standby_point_dut.spice

.control
set wr_singlescale
set wr_vecnames
optran 1 0 0 0 10u 0
dc VSPARE 0 2m 1m
wrdata standby_point.dat $probes
echo "done"
quit 0
.endc

.end
