* wakel_core16x16 entering standby behind wakel_footer
* ==============================================================================
* standby_settle.sp
* VGNDV rising from ground after the footer turns off
* ==============================================================================

* benches/compare_standby.tcl puts the header, the cells and the run's
* length ahead of this text, and writes the core and footer instances into
* standby_settle_dut.spice, with every node set to its active level and
* VGNDV on ground. The footer is off throughout, so VGNDV then charges
* through the cells' leakage alone.

.options gmin=1e-18 abstol=1e-21 klu

VPWR vpwr 0 {vdd}
VPB  vpb  0 {vdd}
VBL  vbl  0 {vdd}
VFP  vfp  0 {vdd}

.csparam settle = {settle}

ISTBY  0 stby   {vdd}
RSTBY  stby   0 1
RREAD  wlread 0 1

.include standby_settle_dut.spice

.control
set wr_singlescale
set wr_vecnames
tran 500n $&settle uic
wrdata standby_settle.dat v(vgndv) i(vpwr) i(vpb) i(vbl) i(vfp)
echo "done"
quit 0
.endc

.end
