* wakel_core16x16 cell on the settled VGNDV
* ==============================================================================
* standby_hold.sp
* Hold butterfly of one core cell in standby
* ==============================================================================

* benches/standby.tcl puts the header ahead of this text and the cell cut
* from the extracted core into standby_hold_dut.spice. As benches/hold.sp,
* with the cell's pull-down sources on vground instead of ground.

* The forced nodes carry microamperes, so the hold bench's options stand,
* with gmin lowered as in the other standby decks
.options gmin=1e-18 reltol=1e-6 vntol=1e-9 abstol=1e-15

.csparam supply = {vdd}
.csparam ground = {vground}

VPWR vpwr 0 {vdd}
VGND vgnd 0 {vground}
VWL  wl   0 0
VBL  bl   0 {vdd}

* Forcing sources, switched between 1 mohm and 1 Tohm
VQ  forceq  0 {vdd/2}
RQ  forceq  q  1e12
VQB forceqb 0 {vdd/2}
RQB forceqb qb 1e12

.include standby_hold_dut.spice
xdut bl bl wl q qb vpwr vgnd vpwr 0 standby_cell

.nodeset v(q)={vdd} v(qb)={vground}

.control
set wr_singlescale
set wr_vecnames

* Starting state
op
if abs(i(vq)) + abs(i(vqb)) gt 1e-9
  echo "error: a forcing source still drives the cell before the sweeps"
  quit 1
end
if v(q) - v(qb) lt (supply - ground)/2
  echo "error: the cell does not hold Q high on the settled VGNDV"
  quit 1
end

* Butterfly sweeps
alter RQ = 1e-3
dc VQ 0 $&supply 1e-3
wrdata forward.dat v(vpwr) v(q) v(qb) i(vq)

alter RQ = 1e12
alter RQB = 1e-3
dc VQB 0 $&supply 1e-3
wrdata reverse.dat v(vpwr) v(q) v(qb) i(vqb)

echo "done"
quit 0
.endc

.end
