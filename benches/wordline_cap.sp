* wakel_core16x16 word-line charge
* ==============================================================================
* wordline_cap.sp
* Charge that one word line of the core takes over a full swing
* ==============================================================================

* benches/compare_decoder.tcl puts the header and the core ahead of this
* text and writes the core instance, with the decoder bench's starting state
* of every cell and the measured word line on out, into
* wordline_cap_dut.spice. The charge over a slow ramp, corrected for the
* current before it, over the swing is the capacitance that a driver sees in
* the core, gates included.

.param tramp  = 2n
.param tstart = 500p
.param tstop  = {tstart + tramp + 500p}
.csparam tramp  = {tramp}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}
.csparam vdd    = {vdd}

VPWR vpwr 0 {vdd}
VOUT out  0 PWL(0 0 {tstart} 0 {tstart + tramp} {vdd})

.include wordline_cap_dut.spice

.options klu

.control
tran 10p $&tstop 0 10p
let stop = tstart + tramp
let before = tstart - 200p
meas tran charge integ i(vout) from=$&tstart to=$&stop
meas tran leak avg i(vout) from=$&before to=$&tstart
let farads = -(charge - leak * tramp) / vdd
echo "capacitance $&farads"
echo "done"
quit 0
.endc

.end
