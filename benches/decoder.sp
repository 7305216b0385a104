* wakel_row_decoder driving the word lines of wakel_core16x16
* ==============================================================================
* decoder.sp
* Every row address under a word-line enable pulse
* ==============================================================================

* benches/decoder.tcl puts the header and the cells ahead of this text, and
* writes the decoder and core instances, with the starting state of every
* cell, into decoder_dut.spice. The control variable probes in .spiceinit
* names the traces to save.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* A largest step of 15 ps moves no figure by more than 0.6 % against 10 ps,
* where 20 ps moves the fall time by 1.1 % and 100 ps the edges by up to
* 50 %, with the edges read on a parabola through the points.

* One cycle a row address: the address changes at the start of the cycle,
* WLEN rises tsetup later and stays high for twlen, and the word line has
* trecover to fall before the next address arrives. ADDR1 is the least
* significant bit, so the addresses count up from 0 to 15, one a cycle.
.param tedge    = 50p
.param tsetup   = 400p
.param twlen    = 1.2n
.param trecover = 800p
.param tstep    = 15p
.param tcycle   = {tsetup + twlen + trecover}
.param a0       = 200p
.param tend     = {a0 + 16 * tcycle + 100p}

.csparam tstep  = {tstep}
.csparam tend   = {tend}
.csparam a0     = {a0}
.csparam tcycle = {tcycle}

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

VPWR  vpwr  0 {vdd}
VWLEN wlen  0 PULSE(0 {vdd} {a0 + tsetup} {tedge} {tedge} {twlen - tedge} {tcycle})
VA1   addr1 0 PULSE(0 {vdd} {a0 + tcycle}     {tedge} {tedge} {tcycle - tedge}     {2 * tcycle})
VA2   addr2 0 PULSE(0 {vdd} {a0 + 2 * tcycle} {tedge} {tedge} {2 * tcycle - tedge} {4 * tcycle})
VA3   addr3 0 PULSE(0 {vdd} {a0 + 4 * tcycle} {tedge} {tedge} {4 * tcycle - tedge} {8 * tcycle})
VA4   addr4 0 PULSE(0 {vdd} {a0 + 8 * tcycle} {tedge} {tedge} {8 * tcycle - tedge} {16 * tcycle})

* ------------------------------------------------------------------------------
* Decoder and core
* ------------------------------------------------------------------------------

.include decoder_dut.spice

.options klu

.control
set wr_singlescale
set wr_vecnames

* A run stops as soon as two word lines stand above 10 % of the supply at
* once, which is an error in any cycle, so a faulty decoder costs a few
* cycles instead of sixteen. The count is the bench's own observer and loads
* no net.
stop when v(raised) > 1.5
tran $&tstep $&tend 0 $&tstep
let last = time[length(time) - 1]
echo "cycles $&a0 $&tcycle $&tend"
echo "end $&last"
wrdata decoder.dat $probes
echo "done"
quit 0
.endc

.end
