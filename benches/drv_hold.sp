* wakel_bitcell retention hold transient
* ==============================================================================
* drv_hold.sp
* Stored state of the 6T bitcell held at a low supply
* ==============================================================================

* The solver options must stay those of the DRV search, so that both methods
* see the same femtoampere currents.
.options gmin=1e-18 reltol=1e-3 vntol=1e-9 abstol=1e-18

* ------------------------------------------------------------------------------
* Interval
* ------------------------------------------------------------------------------

* The interval is set per run (--at interval=...), and its length is always
* cut into the same count of steps.
.param   interval = 1e-3
.csparam span     = {interval}
.csparam steps    = 4000
.csparam floor    = 1e-3

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Retention standby at the supply under test: word line low, and the bit
* lines and the n-well at the supply
.csparam supply = {vdd}
VPWR vpwr 0 {vdd}
VWL  wl   0 0
VBL  bl   0 {vdd}
VBLB blb  0 {vdd}

xdut bl blb wl q qb vpwr 0 vpwr 0 wakel_bitcell

* ------------------------------------------------------------------------------
* Stored state
* ------------------------------------------------------------------------------

* The nodeset guides the operating point to the stored state, and the .ic
* holds Q at the supply and QB at 0 while the transient's initial point is
* solved. Without uic, the cell's other nodes start consistent with them.
.nodeset v(q)={vdd} v(qb)=0
.ic      v(q)={vdd} v(qb)=0

.control

* ------------------------------------------------------------------------------
* Settled level
* ------------------------------------------------------------------------------

op
if abs(v(vpwr) - supply) + abs(v(wl)) + abs(v(bl) - supply) + abs(v(blb) - supply) gt 1e-6
  echo "error: retention bias is off its targets (supply and bit lines at vdd, word line low)"
  quit 1
end
let level = v(q) - v(qb)
set point = $curplot
setplot const
let settled = {$point}.level
if settled gt floor
  let held_mv = 1e3 * settled
  print held_mv
else
  echo "note: the operating point holds no stored state at $&supply V"
end
destroy all

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

let tstep = span / steps
tran $&tstep $&span 0 $&tstep
let difference = v(q) - v(qb)
let points = length(difference)
if points lt steps
  echo "error: the transient ended after $&points points of $&steps"
  quit 1
end
let start = difference[0]
if start lt 0.99 * supply
  echo "error: the transient starts at $&start V of Q minus QB, short of the stored state"
  quit 1
end

* The first point under 1 mV is found by a walk, because a vector has no
* search. The time is interpolated between that point and the one before.
let index = 1
let fall = -1
while index lt points
  if difference[index] lt floor
    let before = index - 1
    let fall = time[before] + (time[index] - time[before]) * (difference[before] - floor) / (difference[before] - difference[index])
    let index = points
  end
  let index = index + 1
end

set sweep = $curplot
setplot const
let final_mv = 1e3 * {$sweep}.difference[{$sweep}.points - 1]
let fall_ms = 1e3 * {$sweep}.fall
print final_mv
if fall_ms gt 0
  print fall_ms
else
  echo "note: Q minus QB stays above 1 mV for the whole interval"
end
echo "note: $&steps steps over $&span s at $&supply V"

quit 0
.endc

.end
