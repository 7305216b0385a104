* wakel_column16 write of the far cell through the mux and write driver
* ==============================================================================
* colwrite.sp
* Column write time, shortest word-line pulse and half-select
* ==============================================================================

* benches/column.tcl puts the header and the cells ahead of this text, writes
* the column instance with the starting state of every cell into
* column_dut.spice, and sets the control variables probes, states,
* farq and farqb in .spiceinit. Column a is written: data first in
* cycle 0 and its complement in cycle 1, while the cells of the far row in
* the other columns are half-selected.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* Write enable and the word line rise together, tlead after PCHB and the
* select. Write enable, the select and PCHB fall tlag after the word line.
* twl0 and twl1 are the word-line pulses of the two cycles, and the search
* shortens twl0. init is the written cell's starting Q as a fraction of vdd.
* A largest step of 20 ps moves no figure by more than 0.1 % against 10 ps
* at ss on the extracted column.
.param tedge  = 50p
.param tpre   = 1n
.param tlead  = 100p
.param twl    = 2n
.param tlag   = 100p
.param tstep  = 20p
.param tsettle = 400p
.param twl0   = {twl}
.param twl1   = {twl}
.param first  = 1
.param init   = 0
.param tacc   = {tlead + twl + tlag}
.param tcycle = {tacc + tpre}
.param a0     = 200p
.param a1     = {a0 + tcycle}
.param tend   = {a1 + tcycle}

.csparam tstep  = {tstep}
.csparam tend   = {tend}
.csparam a0     = {a0}
.csparam a1     = {a1}
.csparam twl    = {twl}
.csparam tlead  = {tlead}
.csparam tlag   = {tlag}
.csparam tsettle = {tsettle}
.csparam supply  = {vdd}

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

VPWR  vpwr 0 {vdd}
VPCHB pchb 0 PWL(0 0 {a0} 0 {a0 + tedge} {vdd} {a0 + tlead + twl0 + tlag} {vdd} {a0 + tlead + twl0 + tlag + tedge} 0
+                    {a1} 0 {a1 + tedge} {vdd} {a1 + tlead + twl1 + tlag} {vdd} {a1 + tlead + twl1 + tlag + tedge} 0)
VSELA sela 0 PWL(0 0 {a0} 0 {a0 + tedge} {vdd} {a0 + tlead + twl0 + tlag} {vdd} {a0 + tlead + twl0 + tlag + tedge} 0
+                    {a1} 0 {a1 + tedge} {vdd} {a1 + tlead + twl1 + tlag} {vdd} {a1 + tlead + twl1 + tlag + tedge} 0)
VWL   wl   0 PWL(0 0 {a0 + tlead} 0 {a0 + tlead + tedge} {vdd} {a0 + tlead + twl0} {vdd} {a0 + tlead + twl0 + tedge} 0
+                    {a1 + tlead} 0 {a1 + tlead + tedge} {vdd} {a1 + tlead + twl1} {vdd} {a1 + tlead + twl1 + tedge} 0)
VWE   we   0 PWL(0 0 {a0 + tlead} 0 {a0 + tlead + tedge} {vdd} {a0 + tlead + twl0 + tlag} {vdd} {a0 + tlead + twl0 + tlag + tedge} 0
+                    {a1 + tlead} 0 {a1 + tlead + tedge} {vdd} {a1 + tlead + twl1 + tlag} {vdd} {a1 + tlead + twl1 + tlag + tedge} 0)
VSAE  sae  0 0

* data first in cycle 0 and its complement in cycle 1
VDIN din 0 PWL(0 {first*vdd} {a1 - tpre/2} {first*vdd} {a1 - tpre/2 + tedge} {(1 - first)*vdd})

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

* ------------------------------------------------------------------------------
* Writes
* ------------------------------------------------------------------------------

tran $&tstep $&tend 0 $&tstep
echo "cycles $&a0 $&a1 $&tend"
foreach node $states
  meas tran level find $node at=$&a0
  echo "start $node $&level"
end
foreach node $states
  meas tran level find $node at=$&a1
  echo "middle $node $&level"
end
foreach node $states
  let trace = $node
  let level = trace[length(trace) - 1]
  echo "final $node $&level"
end
wrdata colwrite.dat $probes
set main = $curplot

* ------------------------------------------------------------------------------
* Shortest word-line pulse
* ------------------------------------------------------------------------------

* Each trial is one write of cycle 0 from the opposite state, checked
* tsettle after write enable falls. A cell that is not then at least half
* the supply into the written state counts as not written, because a pulse
* at the edge leaves it near its balance point for longer than tsettle. The run goes on past the check, because
* a measure at the last time point can fall outside the run by rounding. The bracket lives in the const plot, which
* outlasts the runs.
setplot const
let steps = 7
echo "search $&twl $&steps"
foreach data 1 0
  let low = 0
  let high = twl
  let step = 0
  while step lt steps
    let width = (low + high) / 2
    let start = 1 - $data
    alterparam first = $data
    alterparam init = $&start
    alterparam twl0 = $&width
    let stop = a0 + tlead + width + tlag + tsettle
    let past = stop + 10 * tstep
    reset
    tran $&tstep $&past 0 $&tstep
    meas tran qend find $farq at=$&stop
    meas tran qbend find $farqb at=$&stop
    set run = $curplot
    setplot const
    let q = {$run}.qend
    let qb = {$run}.qbend
    let width_ps = 1e12 * width
    echo "trial $data $&width_ps $&q $&qb"
    let written = (q - qb) * (2 * $data - 1) ge supply / 2
    if written
      let high = width
    else
      let low = width
    end
    destroy $run
    let step = step + 1
  end
end

echo "done"
quit 0
.endc

.end
