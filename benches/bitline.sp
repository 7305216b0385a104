* wakel_column16 bit-line swing in a read after a write of opposite data
* ==============================================================================
* bitline.sp
* Bit-line and data-line swing of the far row
* ==============================================================================

* benches/column.tcl puts the header and the cells ahead of this text, writes
* the column instance with the starting state of every cell into
* column_dut.spice, and sets the control variables probes and states
* in .spiceinit. Column a is read in cycle 1 and written in cycle 2,
* column b written in cycle 0 and read in cycle 3, so that every read
* follows a write of opposite data in the other column.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* One cycle: PCHB and the column select rise, the word line and write enable
* follow by tlead, the word line stays high for twl, and tlag later PCHB,
* the select and write enable fall for the planned precharge tpre. The first
* access starts after a short a0, because the operating point already holds
* every line precharged.

* A largest step of 10 ps moves t150 by 0.35 % against 5 ps, and one of
* 20 ps by up to 1.4 %, at ss on the extracted column.
.param tedge  = 50p
.param tpre   = 1n
.param tlead  = 100p
.param twl    = 2n
.param tlag   = 100p
.param tstep  = 10p
.param tacc   = {tlead + twl + tlag}
.param tcycle = {tacc + tpre}
.param a0     = 200p
.param a1     = {a0 + tcycle}
.param a2     = {a1 + tcycle}
.param a3     = {a2 + tcycle}
.param tend   = {a3 + tcycle}

.csparam tstep = {tstep}
.csparam tend  = {tend}
.csparam a0    = {a0}
.csparam a1    = {a1}
.csparam a2    = {a2}
.csparam a3    = {a3}

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

VPWR  vpwr 0 {vdd}
VPCHB pchb 0 PULSE(0 {vdd} {a0} {tedge} {tedge} {tacc - tedge} {tcycle})
VWL   wl   0 PULSE(0 {vdd} {a0 + tlead} {tedge} {tedge} {twl - tedge} {tcycle})
VSAE  sae  0 0

VSELA sela 0 PWL(0 0 {a1} 0 {a1 + tedge} {vdd} {a1 + tacc} {vdd} {a1 + tacc + tedge} 0
+                    {a2} 0 {a2 + tedge} {vdd} {a2 + tacc} {vdd} {a2 + tacc + tedge} 0)
VSELB selb 0 PWL(0 0 {a0} 0 {a0 + tedge} {vdd} {a0 + tacc} {vdd} {a0 + tacc + tedge} 0
+                    {a3} 0 {a3 + tedge} {vdd} {a3 + tacc} {vdd} {a3 + tacc + tedge} 0)

VWE we 0 PWL(0 0 {a0 + tlead} 0 {a0 + tlead + tedge} {vdd} {a0 + tacc} {vdd} {a0 + tacc + tedge} 0
+                {a2 + tlead} 0 {a2 + tlead + tedge} {vdd} {a2 + tacc} {vdd} {a2 + tacc + tedge} 0)

* data 1 for the write of cycle 0, 0 for the write of cycle 2
VDIN din 0 PWL(0 {vdd} {a1 - tpre/2} {vdd} {a1 - tpre/2 + tedge} 0)

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------

.include column_dut.spice

* KLU solves the extracted columns about ten times faster than the default
* sparse solver, with the same traces within 10 nV.
.options klu

.control
set wr_singlescale
set wr_vecnames

tran $&tstep $&tend 0 $&tstep
echo "cycles $&a0 $&a1 $&a2 $&a3 $&tend"

* ------------------------------------------------------------------------------
* Cell states
* ------------------------------------------------------------------------------

* Before the first access every cell must hold the state that the instance
* set, and at the end every cell must hold its planned data.
foreach node $states
  meas tran level find $node at=$&a0
  echo "start $node $&level"
end
foreach node $states
  let trace = $node
  let level = trace[length(trace) - 1]
  echo "final $node $&level"
end

wrdata bitline.dat $probes
echo "done"
quit 0
.endc

.end
