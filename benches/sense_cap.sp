* wakel_periphery data-line capacitance
* ==============================================================================
* sense_cap.sp
* Data-line capacitance of the periphery at the sense swing
* ==============================================================================

* benches/sense.tcl puts the header and the cells ahead of this text, with
* DL and DLB added to the ports of wakel_periphery.

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------

* DL falls by the sense swing and returns while DLB is held at vdd, then DLB
* falls while DL is held. The charge is taken over each window and corrected
* for the DC current before and after the step.
.param swing  = 0.150
.param tedge  = 500p
.param window = 3n
.param tdl    = 1n
.param tdlb   = {tdl + 2*window}
.param tstop  = {tdlb + window}
.param tavg   = 500p

.csparam swing  = {swing}
.csparam tedge  = {tedge}
.csparam window = {window}
.csparam tdl    = {tdl}
.csparam tdlb   = {tdlb}
.csparam tstop  = {tstop}
.csparam tavg   = {tavg}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Precharge off, SAE low, every select and write enable low. The bit lines
* are held at ground, so that a select left on draws current from the data
* line and fails the current check.
VPWR  vpwr 0 {vdd}
VPCHB pchb 0 {vdd}
VSAE  sae  0 0
VSEL  sel  0 0
VWE   we   0 0
VDIN  din  0 0
VBL   bl   0 0

* Both cells see the same waveforms from their own sources
VPDL  pdl  0 PWL(0 {vdd} {tdl} {vdd} {tdl + tedge} {vdd - swing} {tdl + window + tedge} {vdd - swing} {tdl + window + 2*tedge} {vdd})
VPDLB pdlb 0 PWL(0 {vdd} {tdlb} {vdd} {tdlb + tedge} {vdd - swing})
VSDL  sdl  0 PWL(0 {vdd} {tdl} {vdd} {tdl + tedge} {vdd - swing} {tdl + window + tedge} {vdd - swing} {tdl + window + 2*tedge} {vdd})
VSDLB sdlb 0 PWL(0 {vdd} {tdlb} {vdd} {tdlb + tedge} {vdd - swing})

xperiphery bl bl bl bl pchb sel sel sae we din pdout vpwr 0 pdl pdlb wakel_periphery
xsense sdl sdlb sae pchb sdout vpwr 0 wakel_sense_amp

.control

* ------------------------------------------------------------------------------
* Charges
* ------------------------------------------------------------------------------

tran 1p $&tstop 0 1p

* The sources alternate between DL and DLB, and each measures its own window
let index = 0
foreach source vpdl vpdlb vsdl vsdlb
  let start = tdl + (tdlb - tdl) * (index - 2 * floor(index / 2))
  let stop = start + window
  let before = start - tavg
  let after = stop - tavg
  meas tran charge integ i($source) from=$&start to=$&stop
  meas tran current0 avg i($source) from=$&before to=$&start
  meas tran current1 avg i($source) from=$&after to=$&stop
  let leak = (current0 + current1) / 2 * tedge + current1 * (window - tedge)
  let farads = (charge - leak) / swing
  echo "capacitance $source $&farads $&current0 $&current1"
  let index = index + 1
end

echo "done"
quit 0
.endc

.end
