* wakel_core16x16 word line driven by one decoder driver
* ==============================================================================
* wordline_step.sp
* Far-end delay of one word line after a step at its driver
* ==============================================================================

* benches/compare_decoder.tcl puts the header and the core ahead of this
* text. It writes the driver's extracted devices, between in, out, vpwr and
* ground, into driver_dut.spice, and the core instance, with the decoder
* bench's starting state of every cell, the measured word line on out and
* its far end on far, into wordline_step_dut.spice.

.param tedge  = 10p
.param tfall  = 1n
.param trise  = {tfall + 2n}
.param tstop  = {trise + 2n}
.csparam tstop = {tstop}
.csparam vdd   = {vdd}

VPWR vpwr 0 {vdd}

* The input steps high, which pulls the line down, and low again, which
* pulls it up
VIN in 0 PWL(0 0 {tfall} 0 {tfall + tedge} {vdd} {trise} {vdd} {trise + tedge} 0)

.include driver_dut.spice
.include wordline_step_dut.spice

.options klu

.control
tran 5p $&tstop 0 5p
let half = vdd / 2
meas tran in_rise when v(in) = half rise=1
meas tran far_fall when v(far) = half fall=1
meas tran in_fall when v(in) = half fall=1
meas tran far_rise when v(far) = half rise=1
let falling = far_fall - in_rise
let rising = far_rise - in_fall
echo "delays $&rising $&falling"
echo "done"
quit 0
.endc

.end
