* Wakel block standby leakage
* ==============================================================================
* budget.sp
* Standby operating point of one block
* ==============================================================================

* benches/budget.tcl puts the header and the cells ahead of this text, writes
* the block's sources and instance, with the nodesets of a core, into
* budget_dut.spice, and names the vectors to save in the control variable
* probes in .spiceinit.

* gmin stands across every junction, over three thousand in the core, so it
* is lowered far under the default and abstol with it. The script bounds what
* it can still carry against every printed current. At 1e-18 that bound is
* 2 % of the core's bit-line current at ff, -40 C (0.3 pA), so gmin is
* 2e-19. At 1e-19 the operating point of the core no longer converges at ff.
.options gmin=2e-19 abstol=1e-21
.options klu

.csparam supply = {vdd}

.include budget_dut.spice

.control
set wr_singlescale
set wr_vecnames
* Newton must reach the operating point from the nodesets. gmin stepping,
* source stepping and the transient OP start again from ground and can leave
* the core's cells at Q = QB, so all three are turned off.
optran 1 0 0 0 10u 0
op
echo "supply $&supply"
wrdata budget.dat $probes
echo "done"
quit 0
.endc

.end
