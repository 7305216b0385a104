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

* abstol is 1e-14, not the 1e-21 of the other standby decks, because the
* VPWR source's current, some 0.1 pA at sf, is resolved only to about
* 1e-14 A through the rails' ohm-sized wiring, so Newton never converged on
* it. Every node voltage must still settle to vntol.
.options gmin=1e-18 abstol=1e-14 klu

* Every supply of the core and of the footer cell has its own source
VPWR  vpwr 0 {vdd}
VPB   vpb  0 {vdd}
VBL   vbl  0 {vdd}
VFP   vfp  0 {vdd}
VSTBY stby 0 {vdd}

.include standby_point_dut.spice

.control
set wr_singlescale
set wr_vecnames
optran 1 0 0 0 10u 0

* A transient of a few steps from the operating point writes it like a
* curve, and only its first point is read. A DC sweep, as with VGNDV on
* ground, failed at its second point at sf and flipped every cell there at
* tt, because VGNDV is free.
tran 1p 2p
wrdata standby_point.dat $probes
echo "done"
quit 0
.endc

.end
