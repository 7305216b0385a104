* wakel_bitcell read butterfly and N-curve
* ==============================================================================
* read.sp
* Read butterfly and N-curve of the 6T bitcell
* ==============================================================================

* The default reltol leaves errors of some 50 uV along the curves, close to
* the 0.1 mV rise that the reduction tolerates.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.csparam supply = {vdd}
.param   store  = 0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

VPWR vpwr 0 {vdd}
VWL  wl   0 {vdd}
VBL  bl   0 {vdd}
VBLB blb  0 {vdd}

* ------------------------------------------------------------------------------
* Forcing sources
* ------------------------------------------------------------------------------

* Each storage node is forced through a resistor that the control block
* switches between 1 mohm (forced) and 1 Tohm (released), so that both halves
* of the butterfly come from this one instance and its own mismatch sample.
* The sources rest at vdd/2, so that a path left forced draws current in the
* starting-state check.
VQ  forceq  0 {vdd/2}
RQ  forceq  q  1e12
VQB forceqb 0 {vdd/2}
RQB forceqb qb 1e12

xdut bl blb wl q qb vpwr 0 vpwr 0 wakel_bitcell

* Level stored for the starting-state check
.nodeset v(q)={store*vdd} v(qb)={(1-store)*vdd}

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Starting state
* ------------------------------------------------------------------------------

foreach level 0 1
  alterparam store = $level
  reset
  op
  if abs(v(vpwr) - supply) + abs(v(wl) - supply) + abs(v(bl) - supply) + abs(v(blb) - supply) gt 1e-3
    echo "error: read bias is off its targets (word line and bit lines at vdd)"
    quit 1
  end
  if abs(i(vq)) + abs(i(vqb)) gt 1e-9
    echo "error: a forcing source still drives the cell before the sweeps"
    quit 1
  end
  if abs(v(q) - v(qb)) lt supply/2
    echo "error: the cell holds no logic level with Q set to $level"
    quit 1
  end
  let held = v(q) gt v(qb)
  if held ne $level
    echo "note: the cell does not keep Q at $level in read, so that lobe is gone"
  end
end

* ------------------------------------------------------------------------------
* Butterfly sweeps
* ------------------------------------------------------------------------------

* The forward sweep is also the N-curve of Q, whose current into Q is -i(vq)
alter RQ = 1e-3
dc VQ 0 $&supply 1e-3
wrdata forward.dat v(vpwr) v(q) v(qb) i(vq)

alter RQ = 1e12
alter RQB = 1e-3
dc VQB 0 $&supply 1e-3
wrdata reverse.dat v(vpwr) v(q) v(qb) i(vqb)

quit 0
.endc

.end
