* wakel_column16 bit-line capacitance and cell read current
* ==============================================================================
* bitline_cap.sp
* Bit-line capacitance and read current of the far cell
* ==============================================================================

* benches/compare_bitline.tcl puts the header and the cells ahead of this
* text, with BL0 and DL added to the ports of wakel_column16, and writes the
* column instance with the starting state of every cell into
* column_dut.spice. The far cell of column 0 holds 0, so it discharges BL0.

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------

* BL0 and DL are joined through the selected mux, as in a read, and fall
* together by the swing with every word line low. The charge over the window,
* corrected for the DC current before the step, is the capacitance that the
* cell discharges. Then both lines sit at the middle of the swing, the far
* word line rises, and the current then drawn from the lines beyond their
* leakage is the cell's read current there.
.param swing  = 0.150
.param tedge  = 500p
.param window = 3n
.param tstep  = 1n
.param tmid   = {tstep + window + tedge}
.param twl    = {tmid + 1n}
.param tread  = 300p
.param tavg   = 500p
.param tstop  = {twl + tread + tavg}

.csparam swing  = {swing}
.csparam window = {window}
.csparam tstep  = {tstep}
.csparam twl    = {twl}
.csparam tread  = {tread}
.csparam tavg   = {tavg}
.csparam tstop  = {tstop}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

VPWR vpwr 0 {vdd}
VLINE line 0 PWL(0 {vdd} {tstep} {vdd} {tstep + tedge} {vdd - swing} {tmid} {vdd - swing} {tmid + tedge} {vdd - swing/2})
VWL  wl   0 PWL(0 0 {twl} 0 {twl + 50p} {vdd})
VPCHB pchb 0 {vdd}
VSAE sae  0 0
VWE  we   0 0
VDIN din  0 0
VSELA sela 0 {vdd}
VSELB selb 0 0

* separate sources on the two lines, so that each current is known
VBL bl   line 0
VDL dl   line 0

.include column_dut.spice

* KLU solves the extracted columns about ten times faster than the default
* sparse solver, with the same traces within 10 nV.
.options klu

.control

tran 1p $&tstop 0 2p

* ------------------------------------------------------------------------------
* Capacitance
* ------------------------------------------------------------------------------

let start = tstep
let stop = tstep + window
let before = tstep - tavg
meas tran charge_bl integ i(vbl) from=$&start to=$&stop
meas tran charge_dl integ i(vdl) from=$&start to=$&stop
meas tran leak_bl avg i(vbl) from=$&before to=$&start
meas tran leak_dl avg i(vdl) from=$&before to=$&start
let farads_bl = (charge_bl - leak_bl * window) / swing
let farads_dl = (charge_dl - leak_dl * window) / swing
echo "capacitance $&farads_bl $&farads_dl"

* ------------------------------------------------------------------------------
* Read current
* ------------------------------------------------------------------------------

let before = twl - tavg
let from = twl + tread
let to = from + tavg
meas tran rest_bl avg i(vbl) from=$&before to=$&twl
meas tran rest_dl avg i(vdl) from=$&before to=$&twl
meas tran read_bl avg i(vbl) from=$&from to=$&to
meas tran read_dl avg i(vdl) from=$&from to=$&to
let current = -((read_bl - rest_bl) + (read_dl - rest_dl))
echo "current $&current"

echo "done"
quit 0
.endc

.end
