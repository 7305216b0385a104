* wakel_bitcell standby leakage
* ==============================================================================
* leakage.sp
* Standby current of the 6T bitcell in hold
* ==============================================================================

* The cell draws picoamperes, so gmin is lowered well under that and abstol
* with it, or gmin's own current would be counted as leakage.
.options gmin=1e-15 abstol=1e-18

.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

VPWR vpwr 0 {vdd}
VWL  wl   0 0
VBL  bl   0 {vdd}
VBLB blb  0 {vdd}

xdut bl blb wl q qb vpwr 0 vpwr 0 wakel_bitcell

* Q low and QB high, so BL leaks into Q through its access device
.nodeset v(q)=0 v(qb)={vdd}

.control

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
if abs(v(vpwr) - supply) + abs(v(wl)) + abs(v(bl) - supply) + abs(v(blb) - supply) gt 1e-6
  echo "error: standby bias is off its targets (word line low, bit lines at vdd)"
  quit 1
end
if v(qb) - v(q) lt supply/2
  echo "error: the cell does not hold Q low and QB high"
  quit 1
end

* ------------------------------------------------------------------------------
* Currents
* ------------------------------------------------------------------------------

* The sources are read with the current that they deliver taken as positive.
let ivpwr_pa = -1e12 * i(vpwr)
let ibl_pa = -1e12 * (i(vbl) + i(vblb))
let istandby_pa = ivpwr_pa + ibl_pa
if ivpwr_pa le 0 or ibl_pa le 0
  echo "error: a source takes current in standby, so the bias or the sign is wrong"
  quit 1
end
print ivpwr_pa
print ibl_pa
print istandby_pa

quit 0
.endc

.end
