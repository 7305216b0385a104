* wakel_core16x16 behind wakel_footer in standby
* ==============================================================================
* standby.sp
* Settled standby state, wake-up and ground bounce of the core
* ==============================================================================

* benches/standby.tcl puts the header, the cells and the run's times ahead
* of this text, and writes the core and footer instances, with every storage
* node set to its starting level, into standby_dut.spice. VGNDV is then free.

* abstol is 1e-14, not the 1e-21 of the cut cells' sweep, because a supply
* current of some 0.1 pA at sf, fed through the core's ohm-sized rail
* wiring, is resolved only to about 1e-14 A, and Newton did not converge on
* it. Every node voltage must still settle to vntol.
.options gmin=1e-18 abstol=1e-14 klu

VPWR vpwr 0 {vdd}
VPB  vpb  0 {vdd}
VBL  vbl  0 {vdd}
VFP  vfp  0 {vdd}

.csparam step    = {step}
.csparam finish  = {finish}

* STBY falls at wake, and the bounce row is read with its bit lines held at
* the supply, so the row's whole read current flows through the footer.
* Both are driven as current sources into 1 ohm, because the branch current
* of a voltage source on a gate, some 1e-17 A, stopped Newton once the time
* step grew.
ISTBY  0 stby   PWL(0 {vdd} {wake} {vdd} {wake + edge} 0)
RSTBY  stby   0 1
IREAD  0 wlread PWL(0 0 {read} 0 {read + edge} {vdd})
RREAD  wlread 0 1

.include standby_dut.spice

.control
set wr_singlescale
set wr_vecnames

tran $&step $&finish uic
wrdata standby.dat $probes
echo "done"
quit 0
.endc

.end
