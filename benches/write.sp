* wakel_bitcell write trip and word-line margin
* ==============================================================================
* write.sp
* Write trip and word-line margin of the 6T bitcell
* ==============================================================================

* At reltol=1e-5 the two polarities of a cell without mismatch already
* differ by 0.4 mV, about one step of the ramp.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* Every ramp runs from rail to rail in points steps of tstep, which is also
* the largest time step. The rate is set by points and tstep stays at 2 ns,
* because at 4 ns the solver can jump to the flipped state one step early
* and report a margin that is too large.
.param points = 4000
.param tstep  = 2n

.csparam supply   = {vdd}
.csparam interval = {tstep}
.csparam duration = {points*tstep}

* ------------------------------------------------------------------------------
* Parts
* ------------------------------------------------------------------------------

* Mode 0 ramps a bit line down with the word line high, and mode 1 ramps the
* word line up with that bit line low. Q starts at the opposite of data, and
* data 0 is written through BL, data 1 through BLB. Line levels are fractions
* of vdd at the start and end of a ramp.
.param mode = 0
.param data = 0

.param wlstart  = {1 - mode}
.param blstart  = {1 - mode*(1 - data)}
.param blend    = {data}
.param blbstart = {1 - mode*data}
.param blbend   = {1 - data}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

VPWR vpwr 0 {vdd}
VWL  wl   0 PWL(0 {wlstart*vdd}  {points*tstep} {vdd})
VBL  bl   0 PWL(0 {blstart*vdd}  {points*tstep} {blend*vdd})
VBLB blb  0 PWL(0 {blbstart*vdd} {points*tstep} {blbend*vdd})

xdut bl blb wl q qb vpwr 0 vpwr 0 wakel_bitcell

* Level held before the ramp
.nodeset v(q)={(1-data)*vdd} v(qb)={data*vdd}

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Ramps
* ------------------------------------------------------------------------------

foreach mode 0 1
  foreach data 0 1
    alterparam mode = $mode
    alterparam data = $data
    reset

* Starting state
    op
    let wlwant  = (1 - $mode) * supply
    let blwant  = (1 - $mode * (1 - $data)) * supply
    let blbwant = (1 - $mode * $data) * supply
    if abs(v(vpwr) - supply) + abs(v(wl) - wlwant) + abs(v(bl) - blwant) + abs(v(blb) - blbwant) gt 1e-3
      echo "error: write bias is off its targets in mode $mode, writing $data"
      quit 1
    end
    let held = v(q) gt v(qb)
    if abs(v(q) - v(qb)) lt supply/2 or held eq $data
      echo "error: the cell does not hold the opposite of $data before the ramp of mode $mode"
      quit 1
    end

* Ramp and traces
    if $mode eq 0
      set part = trip
    else
      set part = wl
    end
    tran $&interval $&duration 0 $&interval
    wrdata {$part}{$data}.dat v(vpwr) v(wl) v(bl) v(blb) v(q) v(qb)
    destroy all
  end
end

quit 0
.endc

.end
