* wakel_bitcell read SNM by rotated sources
* ==============================================================================
* seevinck_read.sp
* Read SNM of the 6T bitcell by Seevinck's method
* ==============================================================================

* E. Seevinck, F. J. List, J. Lohstroh, "Static-noise margin analysis of MOS
* SRAM cells", IEEE JSSC, vol. SC-22, no. 5, pp. 748-754, 1987.
*
* Each half of the butterfly is held on the line x - y = sqrt(2) u by a
* controlled source that closes its inverter on itself, and the square side
* is read off directly while u is swept.
*
* The loop is broken in two instances, one for each half. They stand for one
* cell only without mismatch, so this bench must not be run with samples.

* Tight tolerances, so that both methods agree to some microvolts
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.csparam supply = {vdd}
.csparam reach  = {vdd/sqrt(2)}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

VPWR vpwr 0 {vdd}
VWL  wl   0 {vdd}
VBL  bl   0 {vdd}
VBLB blb  0 {vdd}
VU   u    0 0

* ------------------------------------------------------------------------------
* Forward half: Q = QB + sqrt(2) u
* ------------------------------------------------------------------------------

EAQ   aq     ashift aqb 0 1
EASH  ashift 0      u   0 {sqrt(2)}
xa bl blb wl aq aqb vpwr 0 vpwr 0 wakel_bitcell

* ------------------------------------------------------------------------------
* Reverse half: QB = Q - sqrt(2) u
* ------------------------------------------------------------------------------

EBQB  bqb    bshift bq  0 1
EBSH  bshift 0      u   0 {-sqrt(2)}
xb bl blb wl bq bqb vpwr 0 vpwr 0 wakel_bitcell

* ------------------------------------------------------------------------------
* Square side
* ------------------------------------------------------------------------------

* (v_forward - v_reverse) / sqrt(2), positive in the Q-low lobe
ESIDE side 0 poly(4) aq 0 aqb 0 bq 0 bqb 0 0 0.5 0.5 -0.5 -0.5

.control

* ------------------------------------------------------------------------------
* Starting state
* ------------------------------------------------------------------------------

op
if abs(v(vpwr) - supply) + abs(v(wl) - supply) + abs(v(bl) - supply) + abs(v(blb) - supply) gt 1e-3
  echo "error: read bias is off its targets (word line and bit lines at vdd)"
  quit 1
end
if abs(v(aq) - v(aqb)) + abs(v(bq) - v(bqb)) gt 1e-6
  echo "error: a rotated source does not hold its half on the diagonal at the origin"
  quit 1
end

* ------------------------------------------------------------------------------
* Rotated sweep
* ------------------------------------------------------------------------------

dc VU -$&reach $&reach 0.5e-3
let snml_mv = 1e3 * vecmax(v(side))
let snmh_mv = -1e3 * vecmin(v(side))
if snml_mv lt 0
  let snml_mv = 0
end
if snmh_mv lt 0
  let snmh_mv = 0
end
let snm_mv = snml_mv
if snmh_mv lt snml_mv
  let snm_mv = snmh_mv
end
print snm_mv snmh_mv snml_mv

quit 0
.endc

.end
