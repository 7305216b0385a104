* wakel_bitcell data-retention voltage at gmin 1e-21
* ==============================================================================
* drv_gmin.sp
* Data-retention voltage of the 6T bitcell at gmin 1e-21
* ==============================================================================

* At -40 C and a few hundred millivolts the cell's currents are some 1e-17 A.
* gmin is lowered below them, because at 1e-15 it still moved the DRV at
* -40 C by 39 mV, and abstol with it. reltol stays at its default, because
* any tighter value cannot be met at these currents, and Newton then accepts
* unconverged points where the swept curve steps between two branches.
.options gmin=1e-21 reltol=1e-3 vntol=1e-9 abstol=1e-18

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------

.csparam top      = 0.70
.csparam stepsize = 0.025
.csparam lowest   = 0.025
.csparam halvings = 6
.param   store    = 1

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The cell is checked at the corner's supply before the supply is lowered.
* The bit lines and the n-well follow the supply, and the word line is low,
* as in a retention standby.
.csparam supply_nominal = {vdd}
.param   level = {vdd}
VPWR vpwr 0 {level}
VWL  wl   0 0

* ------------------------------------------------------------------------------
* Forcing source
* ------------------------------------------------------------------------------

* Q is forced through 1 kohm, and QB is left free. The current through the
* source is the hold N-curve, whose zero crossings are the points where the
* two curves of the butterfly meet. The hold SNM is above zero exactly while
* there are three of them, so the search counts crossings. Released, the
* path is 1e21 ohm, which passes less than 1e-21 A into Q.
.param   rforce = 1e21
VQ  forceq 0 0
RQ  forceq q {rforce}

xdut vpwr vpwr wl q qb vpwr 0 vpwr 0 wakel_bitcell

.nodeset v(q)={store*level} v(qb)={(1-store)*level}

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Starting state
* ------------------------------------------------------------------------------

foreach level 1 0
  alterparam store = $level
  reset
  op
  if abs(v(vpwr) - supply_nominal) + abs(v(wl)) gt 1e-6
    echo "error: retention bias is off its targets (supply at vdd, word line low)"
    quit 1
  end
  if abs(i(vq)) gt 1e-18
    echo "error: the forcing source drives the cell before the search"
    quit 1
  end
  if abs(v(q) - v(qb)) lt supply_nominal/2
    echo "error: the cell holds no logic level with Q set to $level at vdd"
    quit 1
  end
  let held = v(q) gt v(qb)
  if held ne $level
    echo "error: the cell does not keep Q at $level at vdd"
    quit 1
  end
end

* ------------------------------------------------------------------------------
* Supply search
* ------------------------------------------------------------------------------

* mode 0 steps down from the top supply, mode 1 halves the bracket between
* the last supply that kept three crossings and the first that did not, and
* mode 2 ends the search. The search state lives in the const plot, which
* outlasts the sweeps.
destroy all
setplot const
let supply = top
let kept = 0
let lost = 0
let mode = 0
let halved = 0
let visits = 0
let retried = 0
let unsettled = 0

while mode lt 2

  * Up to three sweeps are tried at each supply: upward from a nodeset of the
  * state at Q = 0, downward from the state at Q = vdd, and upward in half
  * steps. At -40 C the operating point cannot reach the sweep's start from
  * the last sweep's end, and a sweep that fails once often passes from
  * another start.
  let attempt = 0
  let converged = 0
  while converged eq 0
    if attempt ge 3
      break
    end
    alterparam level = $&supply
    alterparam store = 0
    let start = -0.02
    let stop = supply + 0.02
    let pitch = 1e-3
    if attempt eq 1
      alterparam store = 1
      let start = supply + 0.02
      let stop = -0.02
      let pitch = -1e-3
    end
    if attempt eq 2
      let pitch = 0.5e-3
    end
    alterparam rforce = 1e3
    reset
    dc VQ $&start $&stop $&pitch
    * QB is an inverter's output, so a rise along the sweep of more than a
    * tenth of the step marks a point that Newton left unconverged. Up to two
    * such rises are mended by giving the points beside them the crossing
    * state of the point before, and more fail the sweep.
    let current = -i(vq)
    let points = length(current)
    let above = current gt 0
    let rising = (v(qb)[1,points - 1] - v(qb)[0,points - 2]) * pitch / abs(pitch)
    let bad = rising gt 0.1 * abs(pitch)
    let rises = mean(bad) * (points - 1)
    let ends = bad[0] + bad[points - 2]
    if rises gt 0.5
      let index = 1
      while index lt points - 1
        if bad[index - 1] or bad[index]
          let above[index] = above[index - 1]
        end
        let index = index + 1
      end
    end
    let change = above[1,points - 1] ne above[0,points - 2]
    let crossings = mean(change) * (points - 1)
    set sweep = $curplot
    setplot const
    let found = {$sweep}.crossings
    let mended = {$sweep}.rises
    let at_ends = {$sweep}.ends
    let visits = visits + 1
    let attempt = attempt + 1

    * The sweep reaches 20 mV past each rail, where the cell's current has a
    * known sign, so an even count of crossings is a glitch.
    let converged = 1
    if mended gt 0.5
      echo "note: QB rises at $&mended points along the sweep at $&supply V in sweep $&attempt"
    end
    if mended gt 2.5 or at_ends gt 0.5
      echo "note: sweep $&attempt at $&supply V did not converge"
      let converged = 0
    end
    let odd = found - 2 * floor(found / 2 + 0.01)
    if abs(odd - 1) gt 0.01
      echo "note: the N-curve crosses zero $&found times at $&supply V, an even count, in sweep $&attempt"
      let converged = 0
    end
    if converged eq 0
      if retried eq 0
        setplot $sweep
        wrdata unconverged.dat v(qb) current
        setplot const
      end
      let retried = retried + 1
    end
    destroy all
  end

  * A supply where no sweep converged counts as a lost second state, which
  * can only raise the figure.
  if converged eq 0
    echo "note: no sweep converged at $&supply V, so the supply counts as lost"
    let unsettled = unsettled + 1
  end
  echo "note: $&found crossings at $&supply V"
  let second = (found gt 2.5) * converged
  if mode eq 0
    if second
      let kept = supply
      let supply = supply - stepsize
      if supply lt lowest - 1e-9
        let mode = 2
      end
    else
      let lost = supply
      let mode = 1
      if kept eq 0
        let mode = 2
      end
    end
  else
    if second
      let kept = supply
    else
      let lost = supply
    end
    let halved = halved + 1
  end
  if mode eq 1
    if halved ge halvings
      let mode = 2
    else
      let supply = (kept + lost) / 2
    end
  end
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------

* The figure is the lowest supply that kept a second state, so it lies at
* most one bracket width above the true DRV.
if kept eq 0
  echo "note: no second state at $&top V, so the DRV is at least that"
  let drv_mv = 1e3 * top
else
  let drv_mv = 1e3 * kept
end
if lost eq 0
  echo "note: a second state holds down to $&lowest V, so the DRV is at most that"
end
echo "note: $&visits supplies visited, bracket $&kept V to $&lost V"
if retried gt 0
  echo "note: $&retried sweeps did not converge, and $&unsettled supplies counted as lost"
end
print drv_mv

quit 0
.endc

.end
