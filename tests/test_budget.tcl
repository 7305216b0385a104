# ==============================================================================
# test_budget.tcl
# Unit tests of the leakage budget bench and report
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

source benches/leakage_budget.tcl

set cases tests/cases/budget
set work  build/tests/budget
set failed 0

file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs benches/budget.tcl as signoff would, on the named stand-ins joined
# into one netlist and the case header. A netlist of "" is left unwritten.
proc runBench {name standins cells} {
    global env root work
    set folder [file join $root $work $name]
    file mkdir $folder
    set netlist [file join $folder cells.spice]
    if {[llength $standins]} {
        writeFile $netlist [join [lmap standin $standins {readText [casePath $standin]}] \n]
    }
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file normalize [casePath header.spice]] \
        SIGNOFF_NETLIST $netlist]
    set result [runCommand [concat tclsh benches/budget.tcl $cells]]
    foreach key [array names env SIGNOFF_*] {
        unset env($key)
    }
    array set env $saved
    return $result
}

# The run must pass and print every figure of want within its tolerance
proc expectRun {name standins cells want} {
    lassign [runBench $name $standins $cells] exitCode output
    if {$exitCode != 0} {
        report $name "exit code $exitCode: [flat $output]"
        return
    }
    set values [figures $output]
    foreach {figure value tolerance} $want {
        if {![dict exists $values $figure]} {
            report $name "printed no $figure: [flat $output]"
            return
        }
        if {![near [dict get $values $figure] $value $tolerance]} {
            report $name "printed $figure = [dict get $values $figure], expected $value within $tolerance"
            return
        }
    }
    report $name ""
}

# The run must fail with an error line that matches pattern
proc expectFailure {name standins cells pattern} {
    lassign [runBench $name $standins $cells] exitCode output
    if {$exitCode == 0} {
        report $name "passed: [flat $output]"
    } elseif {![regexp -line $pattern $output]} {
        report $name "output does not say '$pattern': [flat $output]"
    } else {
        report $name ""
    }
}

proc point {pairs} {
    return [dict create {*}$pairs]
}

# A 2x2 core's storage nodes, each cell at its checkerboard data unless
# overridden by {row column q qb} entries
proc cellPoint {supply {overrides {}}} {
    set values [dict create]
    foreach row {0 1} {
        foreach column {0 1} {
            set q [expr {[cellData $row $column] ? $supply : 0.0}]
            set qb [expr {$supply - $q}]
            foreach override $overrides {
                if {[lrange $override 0 1] eq [list $row $column]} {
                    lassign [lrange $override 2 3] q qb
                }
            }
            dict set values v(xcore.q${row}_$column) $q
            dict set values v(xcore.qb${row}_$column) $qb
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

expectReturn net_core_bitline {standbyNet wakel_core16x16 BLB12} bitline
expectReturn net_core_rails {lmap port {VPWR VPB VGNDV VNB WL3} {standbyNet wakel_core16x16 $port}} {vpwr vpb 0 0 0}
expectReturn net_decoder {lmap port {ADDR2 WLEN WL15 VPWR VGND} {standbyNet wakel_row_decoder $port}} {0 0 wl15 vpwr 0}
expectReturn net_periphery {lmap port {BLB1 PCHB SEL1 SAE WE DIN DOUT VPWR VGND} {standbyNet wakel_periphery $port}} \
    {blb1 0 0 0 0 0 dout vpwr 0}
expectRaise net_unknown {standbyNet wakel_periphery SEL2} "has a port SEL2 that the bench does not drive"
expectRaise net_no_well {dutText wakel_core16x16 {BL0 WL0 VPWR VGNDV} ""} "no port that the bench drives as vpb"
expectReturn dut_decoder {dutText wakel_row_decoder {ADDR1 WL0 VPWR VGND} ""} \
    "VPWR vpwr 0 {vdd}\nxdecoder 0 wl0 vpwr 0 wakel_row_decoder\n"

# The gmin of the template itself, which the report quotes
expectReturn template_gmin {deckGmin [readText benches/budget.sp]} 2e-19

set rows 2
set columns 2

# Every piece of a storage net takes its cell's level, so q0_0 and its
# piece are high and qb0_1 low
expectReturn storage_pieces {lsort -stride 2 -index 0 [storagePieces [readText [casePath storage.spice]]]} \
    {q0_0 1 q0_0__a3 1 q0_1 0 q1_0 0 q1_1 1 qb0_0 0 qb0_1 1 qb1_0 1 qb1_1 0 qb1_1__b7 0}
expectRaise storage_missing {storagePieces [readText [casePath storage_missing.spice]]} "holds no net qb1_0"
expectRaise storage_outside {storagePieces [readText [casePath storage_outside.spice]]} "net q2_0 outside its 2 rows"

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Two pfets, one of them m=2, an nfet as an M line and a subcell of three
# devices placed twice, once with mult=2: 2 + 1 + 1 + 3 + 6 = 13
set devices [readText [casePath devices.spice]]
expectReturn device_count {deviceCount $devices top} 13
expectReturn device_count_subcell {deviceCount $devices inner} 3
expectRaise device_unknown {deviceCount $devices resistive} "XR1 of resistive is a sky130_fd_pr__res_generic_po"
expectRaise device_none {deviceCount $devices empty} "empty holds no MOSFET"
expectRaise device_multiplier {deviceCount $devices fractional} "has the multiplier '0.5'"
expectRaise device_absent {deviceCount $devices absent} "holds no .subckt absent"

expectReturn gmin_once {deckGmin ".options gmin=1e-18 abstol=1e-21\n.options klu"} 1e-18
expectRaise gmin_none {deckGmin ".options klu\n* gmin=1e-18"} "sets gmin 0 times"
expectRaise gmin_twice {deckGmin ".options gmin=1e-18\n.option GMIN=1e-19"} "sets gmin 2 times"
expectRaise gmin_garbled {deckGmin ".options gmin=tiny"} "sets gmin to 'tiny'"

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

set probes {v(vpwr) i(vpwr) v(wl0)}
expectReturn point_good {dict map {name value} [readPoint [casePath point_good.dat] $probes] {expr {double($value)}}} \
    {vpwr 1.8 v(vpwr) 1.8 i(vpwr) -4.8e-10 v(wl0) 2e-7}
expectRaise point_missing {readPoint [casePath point_absent.dat] $probes} "point_absent.dat is missing"
expectRaise point_garbled {readPoint [casePath point_garbled.dat] $probes} "gives i\\(vpwr\\) as 'nan'"
expectRaise point_short {readPoint [casePath point_short.dat] $probes} "names 4 vectors and gives 3 values"
expectRaise point_two_rows {readPoint [casePath point_two_rows.dat] $probes} "holds 3 lines"
expectRaise point_no_vector {readPoint [casePath point_good.dat] {v(vpwr) i(vpb)}} "holds no i\\(vpb\\)"

expectReturn supply_record {logRecord [casePath log_good.txt] supply 1} 1.8
expectRaise supply_none {logRecord [casePath log_none.txt] supply 1} "gives no supply"
expectRaise supply_twice {logRecord [casePath log_twice.txt] supply 1} "gives its supply twice"
expectRaise supply_garbled {logRecord [casePath log_garbled.txt] supply 1} "'1.8V' is not a finite number"
expectRaise supply_failed {logRecord [casePath log_failed.txt] supply 1} "could not be simulated"

# ngspice gives a delivering source a negative current
expectNear delivered {delivered {i(vpwr) -4.8e-10} vpwr} 4.8e-10 1e-22
expectRaise delivered_negative {delivered {i(vpwr) 2e-12} vpwr} "VPWR takes 2 pA where it must deliver current"
expectRaise delivered_zero {delivered {i(vbl) 0} vbl} "VBL takes 0 pA"

expectReturn supply_held {checkSupply {v(vpwr) 1.8000005} 1.8} {}
expectRaise supply_moved {checkSupply {v(vpwr) 1.79} 1.8} "VPWR stands at 1790.000 mV"

expectReturn held {checkHeld [cellPoint 1.8] 1.8 xcore} {}
expectRaise held_metastable {checkHeld [cellPoint 1.8 {{1 0 0.9 0.9}}] 1.8 xcore} \
    "row 1, column 0 has Q - QB = 0.0 mV, against its data 0"
expectRaise held_wrong_sign {checkHeld [cellPoint 1.8 {{0 0 0.0 1.8}}] 1.8 xcore} \
    "row 0, column 0 has Q - QB = -1800.0 mV, against its data 1"
expectRaise held_weak {checkHeld [cellPoint 1.8 {{1 1 1.3 0.45}}] 1.8 xcore} "row 1, column 1 has Q - QB = 850.0 mV"
expectReturn held_half {checkHeld [cellPoint 1.8 {{1 1 1.35 0.45}}] 1.8 xcore} {}

# 10 % of 1.8 V is 180 mV, 90 % is 1620 mV
expectReturn below {checkBelow {v(wl0) 0.179 v(wl1) 0.0} {v(wl0) v(wl1)} 0.18 "a word line"} {}
expectRaise below_over {checkBelow {v(wl0) 0.0 v(wl1) 0.181} {v(wl0) v(wl1)} 0.18 "a word line"} "v\\(wl1\\) stands at 181.0 mV"
expectReturn above {checkAbove {v(bl0) 1.621} {v(bl0)} 1.62 "a bit line"} {}
expectRaise above_under {checkAbove {v(bl0) 1.619} {v(bl0)} 1.62 "a bit line"} "v\\(bl0\\) stands at 1619.0 mV"

expectReturn largest {largestVoltage {v(a) 1.2 i(vpwr) -3.0 v(b) 1.98 v(c) 0.1}} 1.98
expectReturn largest_reversed {largestVoltage {v(b) 1.98 v(a) 1.2}} 1.98

# ------------------------------------------------------------------------------
# gmin
# ------------------------------------------------------------------------------

# 1e-18 S across 2 junctions of each of 1536 devices at 1.8 V
expectNear gmin_bound {gminBound 1e-18 1.8 1536} 5.5296e-15 1e-21

# The bound against 1 pA and 10 pA: 0.5 % and 0.05 %, whichever comes first
expectReturn share_worst_first {
    lassign [worstShare {a {1e-12 5e-15} b {1e-11 5e-15}}] figure share
    list $figure [format %.3f $share]
} {a 0.500}
expectReturn share_worst_last {
    lassign [worstShare {b {1e-11 5e-15} a {1e-12 5e-15}}] figure share
    list $figure [format %.3f $share]
} {a 0.500}
expectReturn share_under {lindex [worstShare {a {1e-12 0.99e-14}}] 0} a
expectRaise share_past {worstShare {a {1e-12 5e-15} b {1e-12 1.01e-14}}} "gmin can carry 1.01 % of b, more than 1 %"
expectRaise share_none {worstShare {}} "no current"

expectReturn greatest_first {greatestShare {wakel_array 0.4 wakel_column 0.003}} {wakel_array 0.4}
expectReturn greatest_last {greatestShare {wakel_column 0.003 wakel_array 0.4}} {wakel_array 0.4}

# A core of three sources, with its per-bitcell figure
expectReturn block_core {
    set currents [blockCurrents wakel_core16x16 [dict merge [cellPoint 1.8] \
        {v(vpwr) 1.8 i(vpwr) -1e-10 i(vpb) -2e-10 i(vbl) -3e-11}] 1.8 1e-15]
    dict map {figure entry} $currents {lmap value $entry {format %.4g $value}}
} {core_vpwr_pa {1e-10 1e-15} core_vpb_pa {2e-10 1e-15} core_bitline_pa {3e-11 1e-15} core_pa {3.3e-10 1e-15} core_per_bit_pa {1.289e-12 3.906e-18}}
expectRaise block_core_sinking {blockCurrents wakel_core16x16 [dict merge [cellPoint 1.8] \
    {v(vpwr) 1.8 i(vpwr) -1e-10 i(vpb) 2e-10 i(vbl) -3e-11}] 1.8 1e-15} "VPB takes 200 pA"

set rows 16
set columns 16

# ------------------------------------------------------------------------------
# Stand-in runs
# ------------------------------------------------------------------------------

# By hand at 1.8 V: the core draws 1.8 V / 1 Gohm from VPWR, 1.8 V / 2 Gohm
# from VPB and 32 times 1.8 V / 32 Gohm from the bit lines, 4500 pA in all
# or 17.578 pA a bitcell. gmin's bound is 2e-19 S x 1.8 V x 2 = 0.72 fA on
# the one MOSFET of each block, 8e-8 % of the 900 pA of VPB.
expectRun run_core {standin_core.spice} wakel_core16x16 {
    core_vpwr_pa 1800 0.01 core_vpb_pa 900 0.01 core_bitline_pa 1800 0.01
    core_pa 4500 0.01 core_per_bit_pa 17.578 0.001 gmin_share_pct 8e-8 1e-11}

# The decoder draws 1.8 V / 1 Gohm, 112.5 pA a row, and the periphery
# 1.8 V / 3.6 Gohm. The smallest current is now the periphery's 500 pA.
expectRun run_decoder_periphery {standin_decoder.spice standin_periphery.spice} {wakel_row_decoder wakel_periphery} {
    decoder_pa 1800 0.01 decoder_per_row_pa 112.5 0.001 periphery_pa 500 0.01 gmin_share_pct 1.44e-7 1e-11}

expectFailure run_flipped {standin_core_flipped.spice} wakel_core16x16 \
    {^error: the cell of row 3, column 5 has Q - QB = -1800.0 mV, against its data 1$}
expectFailure run_raised {standin_decoder_raised.spice} wakel_row_decoder {^error: v\(wl3\) stands at 1800.0 mV}
expectFailure run_floating {standin_periphery_floating.spice} wakel_periphery {^error: v\(bl1\) stands at 0.0 mV}
expectFailure run_sinking {standin_periphery_sinking.spice} wakel_periphery {^error: VPWR takes 500 pA where it must deliver current}
expectFailure run_ngspice_error {standin_periphery_garbled.spice} wakel_periphery {^error: ngspice exited \d+ on budget.sp}
expectFailure run_no_subcircuit {standin_decoder.spice} wakel_periphery {^error: the netlist holds no .subckt wakel_periphery}
expectFailure run_no_netlist {} wakel_periphery {^error: .*cells.spice is missing}
expectFailure run_unknown_cell {standin_decoder.spice} wakel_sense_amp {^error: no block wakel_sense_amp}
expectFailure run_no_cell {standin_decoder.spice} {} {^error: usage: }

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

expectReturn run_log {runLog wakel_array 125} build/signoff/wakel_array.sim.budget/spec/budget/tt_temp_125.0/command.log

expectReturn figure_read {readFigure [casePath run_good.log] decoder_pa} 30650.4
expectRaise figure_missing_log {readFigure [casePath run_absent.log] decoder_pa} "run_absent.log is missing"
expectRaise figure_missing {readFigure [casePath run_good.log] periphery_pa} "prints periphery_pa 0 times"
expectRaise figure_twice {readFigure [casePath run_twice.log] decoder_pa} "prints decoder_pa 2 times"
expectRaise figure_garbled {readFigure [casePath run_garbled.log] decoder_pa} "decoder_pa = 'nan', which is not a positive"
expectRaise figure_negative {readFigure [casePath run_garbled.log] core_pa} "core_pa = '-822.3'"
expectReturn run_figures {dict keys [readRun [casePath run_good.log] {wakel_core16x16 wakel_row_decoder}]} \
    {gmin_share_pct core_pa core_vpwr_pa core_vpb_pa core_bitline_pa decoder_pa}
expectRaise run_figures_short {readRun [casePath run_good.log] {wakel_periphery}} "prints periphery_pa 0 times"

# By hand: 100 + 300 + 8 x 50 = 800 pA, shared 12.5, 37.5 and 50 %
expectReturn budget {
    lassign [tileBudget {core_pa 100 decoder_pa 300 periphery_pa 50}] rows total
    list [lmap row $rows {lmap value $row {expr {[string is double -strict $value] ? [format %.4g $value] : $value}}}] $total
} {{{core wakel_core16x16 1 100 100 12.5} {decoder wakel_row_decoder 1 300 300 37.5} {periphery wakel_periphery 8 50 400 50}} 800.0}
expectRaise budget_missing {tileBudget {core_pa 100 periphery_pa 50}} "the runs give no decoder_pa"

expectReturn largest_block_first {largestBlock {{decoder x 1 300 300 60.0} {core x 1 100 100 20.0}}} {decoder 60.0}
expectReturn largest_block_last {largestBlock {{core x 1 100 100 20.0} {decoder x 1 300 300 60.0}}} {decoder 60.0}
expectRaise largest_block_none {largestBlock {}} "holds no block"

expectReturn picoamperes {lmap value {0.2946 9.237 480.24 30650.4} {picoamperes $value}} {0.295 9.237 480.2 30650}

exit [expr {$failed > 0}]
