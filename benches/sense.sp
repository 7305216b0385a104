* wakel_sense_amp sense decisions and input offset
* ==============================================================================
* sense.sp
* Sense decisions and input offset of the sense amplifier
* ==============================================================================

* benches/sense.tcl puts the header, the cells and the parameters cdl, cdlb
* and ramp ahead of this text. SA and SAB are read inside the amplifier, so
* its layout must label both nets in its top cell.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* One cycle: precharge, inputs driven, switches open, SAE rises, outputs read
.param period = 4n
.param tedge  = 50p
.param tpre   = 1n
.param tclose = 1.2n
.param topen  = 2.2n
.param tfire  = 2.4n
.param tread  = 3.9n
.param tmax   = 5p

.csparam period = {period}
.csparam tpre   = {tpre}
.csparam topen  = {topen}
.csparam tfire  = {tfire}
.csparam tread  = {tread}
.csparam tmax   = {tmax}

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------

* The span is shifted by half the final bracket, so that no probe falls on a
* zero differential, where a latch without mismatch never resolves.
.param swing  = 0.150
.param span   = 0.160
.param steps  = 10
.param cycles = 320

.csparam supply = {vdd}
.csparam swing  = {swing}
.csparam span   = {span}
.csparam low0   = {-span + span/2**steps}
.csparam high0  = {span + span/2**steps}
.csparam steps  = {steps}
.csparam cycles = {cycles}
.csparam ramp   = {ramp}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The inputs sit about the column's common mode at sense time, vdd - swing/2,
* where one line stays at vdd and the other has fallen by the swing. DL - DLB
* is diff, plus slope times time on the ramp.
.param diff  = 0
.param slope = 0

VPWR   vpwr  0 {vdd}
VPCHB  pchb  0 PULSE(0 {vdd} {tpre} {tedge} {tedge} {period - tpre - 2*tedge} {period})
VSAE   sae   0 PULSE(0 {vdd} {tfire} {tedge} {tedge} {period - tfire - 2*tedge} {period})
VDRIVE drive 0 PULSE(0 1 {tclose} {tedge} {tedge} {topen - tclose - tedge} {period})

BDL  dlsource  0 V = {vdd - swing/2} + ({diff} + {slope}*time)/2
BDLB dlbsource 0 V = {vdd - swing/2} - ({diff} + {slope}*time)/2

* Ideal switches of the bench, not parts of the column
SDL  dlsource  dl  drive 0 ideal
SDLB dlbsource dlb drive 0 ideal
.model ideal sw vt=0.5 vh=0.2 ron=100 roff=1e15

CDL  dl  0 {cdl}
CDLB dlb 0 {cdlb}

xdut dl dlb sae pchb dout vpwr 0 wakel_sense_amp

.control

* ------------------------------------------------------------------------------
* Decisions and bisection
* ------------------------------------------------------------------------------

* Trials 0 and 1 apply +swing and -swing, and the rest bisect the offset.
* Every trial is one cycle from the operating point. The bracket lives in the
* const plot, which outlasts the runs.
setplot const
let span_mv = 1e3 * span
let swing_mv = 1e3 * swing
echo "search $&span_mv $&steps $&swing_mv $&cycles $&supply"
let low = low0
let high = high0
let trial = 0
let trials = 2 + steps
while trial lt trials
  let probe = (low + high) / 2
  if trial eq 0
    let probe = swing
  end
  if trial eq 1
    let probe = -swing
  end
  alterparam diff = $&probe
  reset
  tran $&tmax $&period 0 $&tmax
  meas tran at_dout  find v(dout)      at=$&tread
  meas tran at_sa    find v(xdut.sa)   at=$&tread
  meas tran at_sab   find v(xdut.sab)  at=$&tread
  meas tran at_dl    find v(dl)        at=$&tfire
  meas tran at_dlb   find v(dlb)       at=$&tfire
  meas tran pre_dl   find v(dl)        at=$&tpre
  meas tran pre_dlb  find v(dlb)       at=$&tpre
  set run = $curplot
  setplot const
  let dout = {$run}.at_dout
  let sa = {$run}.at_sa
  let sab = {$run}.at_sab
  let input = {$run}.at_dl - {$run}.at_dlb
  let dlpre = {$run}.pre_dl
  let dlbpre = {$run}.pre_dlb
  let probe_mv = 1e3 * probe
  let input_mv = 1e3 * input
  if trial lt 2
    echo "sense $&probe_mv $&dout $&sa $&sab $&input_mv $&dlpre $&dlbpre"
  else
    echo "bisect $&probe_mv $&dout $&sa $&sab $&input_mv $&dlpre $&dlbpre"
    if sa gt sab
      let high = probe
    else
      let low = probe
    end
  end
  destroy $run
  let trial = trial + 1
end

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------

* The differential rises by the bracket over the cycle count (1 mV) each
* cycle, and the amplifier fires once a cycle in one transient on the same
* sample. Cycle k captures the differential at which its switches open.
if ramp gt 0.5
  let rise = (high0 - low0) / cycles
  let rate = rise / period
  let start = low0 - rate * topen
  alterparam diff = $&start
  alterparam slope = $&rate
  reset
  let stop = cycles * period
  tran $&tmax $&stop 0 $&tmax
  set run = $curplot
  let cycle = 0
  while cycle lt cycles
    let base = cycle * period
    let at = base + tread
    meas tran at_dout find v(dout)     at=$&at
    meas tran at_sa   find v(xdut.sa)  at=$&at
    meas tran at_sab  find v(xdut.sab) at=$&at
    let at = base + tfire
    meas tran at_dl   find v(dl)       at=$&at
    meas tran at_dlb  find v(dlb)      at=$&at
    let at = base + tpre
    meas tran pre_dl  find v(dl)       at=$&at
    meas tran pre_dlb find v(dlb)      at=$&at
    let probe_mv = 1e3 * (start + rate * (base + topen))
    let input_mv = 1e3 * (at_dl - at_dlb)
    echo "ramp $&probe_mv $&at_dout $&at_sa $&at_sab $&input_mv $&pre_dl $&pre_dlb"
    let cycle = cycle + 1
  end
end

echo "done"
quit 0
.endc

.end
