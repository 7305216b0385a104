* wakel_bitcell write trip by DC bit-line sweep
* ==============================================================================
* write_dc.sp
* Write trip of the 6T bitcell from a DC sweep of the bit line
* ==============================================================================

* Use this deck only at tt, 27 C and 1.8 V, as a check of the ramped bench.
* On the fast-nfet corners at 1.98 V a DC sweep of the bit line can jump to
* the flipped state near its start and print a margin close to vdd (design
* review DR-6).

* Tolerances of the ramped bench
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.csparam supply = {vdd}
.param   data   = 0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

VPWR vpwr 0 {vdd}
VWL  wl   0 {vdd}
VBL  bl   0 {vdd}
VBLB blb  0 {vdd}

xdut bl blb wl q qb vpwr 0 vpwr 0 wakel_bitcell

* Q starts at the opposite of data
.nodeset v(q)={(1-data)*vdd} v(qb)={data*vdd}

.control

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

foreach data 0 1
  alterparam data = $data
  reset

* Starting state
  op
  if abs(v(vpwr) - supply) + abs(v(wl) - supply) + abs(v(bl) - supply) + abs(v(blb) - supply) gt 1e-3
    echo "error: write bias is off its targets (word line and bit lines at vdd)"
    quit 1
  end
  let held = v(q) gt v(qb)
  if abs(v(q) - v(qb)) lt supply/2 or held eq $data
    echo "error: the cell does not hold the opposite of $data before the sweep"
    quit 1
  end

* Bit line from vdd down to 0
  if $data eq 0
    dc VBL $&supply 0 -0.1e-3
    let swept = v(bl)
  else
    dc VBLB $&supply 0 -0.1e-3
    let swept = v(blb)
  end

* One crossing, from the held state
  let sign = 1 - 2 * $data
  let difference = sign * (v(q) - v(qb))
  if difference[0] lt supply/2
    echo "error: the sweep writing $data does not start from the held state"
    quit 1
  end
  let count = length(difference)
  let last = count - 1
  let before = last - 1
  let kept = difference gt 0
  let changes = mean(abs(kept[1,$&last] - kept[0,$&before])) * last
  if abs(changes - 1) gt 0.5
    echo "error: Q minus QB changes sign $&changes times in the sweep writing $data"
    quit 1
  end

* Linear between the last sample before the crossing and the first after it.
* meas is not used because it prints its result as one more figure.
  let after = floor(mean(kept) * count + 0.5)
  let previous = after - 1
  let d0 = difference[$&previous]
  let d1 = difference[$&after]
  let v0 = swept[$&previous]
  let v1 = swept[$&after]
  let trip = 1e3 * (v0 + (v1 - v0) * d0 / (d0 - d1))
  set trip{$data} = $&trip
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let trip0_mv = $trip0
let trip1_mv = $trip1
let trip_mv = trip0_mv
if trip1_mv lt trip0_mv
  let trip_mv = trip1_mv
end
print trip_mv trip0_mv trip1_mv

quit 0
.endc

.end
