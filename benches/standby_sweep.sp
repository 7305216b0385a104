* wakel_core16x16 sample cells against wakel_footer
* ==============================================================================
* standby_sweep.sp
* Current into VGNDV of four cells and the footer
* ==============================================================================

* benches/standby.tcl puts the header and the cells ahead of this text, and
* writes the cells cut from the core, each on its own ammeter, and the
* footer into standby_sweep_dut.spice. Each cell stands for share cells of
* the core.

* KLU lets Newton fail at about half of the points of this sweep, where
* the default solver takes every point directly.
.options gmin=1e-18 abstol=1e-21

VPWR vpwr 0 {vdd}
VPB  vpb  0 {vdd}
VBL  vbl  0 {vdd}
VFP  vfp  0 {vdd}
VSS  vss  0 0
VG   vg   0 0

.csparam top   = {0.9 * vdd}
.csparam share = {share}

.include standby_sweep_dut.spice

.control
set wr_singlescale
set wr_vecnames

* The footer is off, as in standby, while VGNDV is swept up from ground in
* steps of 100 mV until the footer carries more than the cells put in. At
* -40 C Newton fails at most points above about 0.5 V, and each such point
* costs a transient, so the sweep stops as soon as it has passed the balance.
let start = 0
let chunk = 0
while start lt top
  let stop = start + 0.1
  dc VG $&start $&stop 2m
  wrdata standby_sweep_$&chunk $probes
  let chunk = chunk + 1
  let last = length(v(vg)) - 1
  let net = -share * (i(vc00)[last] + i(vc01)[last] + i(vc10)[last] + i(vc11)[last]) - i(vfoot)[last]
  if net lt 0
    break
  end
  let start = stop
end
echo "chunks $&chunk"
echo "done"
quit 0
.endc

.end
