* wakel_row_decoder word-line driver output sweeps
* ==============================================================================
* driver_dc.sp
* Output current of one word-line driver against its output voltage
* ==============================================================================

* benches/compare_decoder.tcl puts the header ahead of this text and writes
* the driver's extracted devices, between in, out, vpwr and ground, into
* driver_dut.spice. The output is swept with the input at each rail.

.param vstep = 10m
.csparam vdd   = {vdd}
.csparam vstep = {vstep}

VPWR vpwr 0 {vdd}
VIN  in   0 0
VOUT out  0 0

.include driver_dut.spice

.control
set wr_singlescale
set wr_vecnames

* input low: the pull-up drives the output
dc vout 0 $&vdd $&vstep
wrdata driver_up.dat v(out) i(vout)

* input high: the pull-down drives the output
alter vin dc = $&vdd
dc vout 0 $&vdd $&vstep
wrdata driver_down.dat v(out) i(vout)
echo "done"
quit 0
.endc

.end
