* wakel_core16x16 with VGNDV on ground
* ==============================================================================
* standby_tied.sp
* Standby current of the core without its footer
* ==============================================================================

* benches/standby.tcl puts the header and the cells ahead of this text, and
* writes the core with VGNDV on ground, with a nodeset of every node at its
* starting level, into standby_tied_dut.spice. With VGNDV on ground Newton
* finds the operating point directly from these at every corner, so
* ngspice's stepping, which settles the cells at Q = QB, is switched off and
* a point that is not found stops the run.

* abstol is 1e-14, not the 1e-21 of the cut cells' sweep, because a supply
* current of some 0.1 pA at sf, fed through the core's ohm-sized rail
* wiring, is resolved only to about 1e-14 A, and Newton did not converge on
* it. Every node voltage must still settle to vntol.
.options gmin=1e-18 abstol=1e-14 klu

VPWR vpwr 0 {vdd}
VPB  vpb  0 {vdd}
VBL  vbl  0 {vdd}

* A source that nothing loads, swept over three points so that the
* operating point is written like a curve
VSPARE spare 0 0

.include standby_tied_dut.spice

.control
set wr_singlescale
set wr_vecnames
optran 1 0 0 0 10u 0
dc VSPARE 0 2m 1m
wrdata standby_tied.dat $probes
echo "done"
quit 0
.endc

.end
