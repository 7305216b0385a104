# ==============================================================================
# test_standby.tcl
# Unit tests of the standby bench's reduction
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl
source benches/compare_standby.tcl

# The curve readers stop the process on a bad file, which a test must catch
proc fail {message} {
    error $message
}

set cases tests/cases/standby
set failed 0
set supply 1.8

# Two rows and two columns keep the cases small, and the traces follow a
# shorter plan than the bench's
set rows    2
set columns 2
set plan {
    release  0.3e-9
    wake     0.8e-9
    read     2.3e-9
    finish   3.3e-9
    edge     50e-12
    step     50e-12
}

# ------------------------------------------------------------------------------
# Cell cut from the core
# ------------------------------------------------------------------------------

set body [split [readText $cases/core_cell.spice] \n]
set cut [carveCell $body 0 0 sample]
expectReturn carve_devices {regexp -all -line {^X} $cut} 6
expectReturn carve_ports {lindex [split $cut \n] 0} ".subckt sample bl blb wl q0_0 qb0_0 vpwr vgnd vpb vnb"
expectReturn carve_rails {regexp -line {^X3 vgnd qb0_0__p2 q0_0__p1 vnb } $cut} 1
expectReturn carve_wire {regexp -line {^R1 q0_0 q0_0__p1 } $cut} 1
expectReturn carve_no_rail_wire {regexp -line {^R5 } $cut} 0
expectRaise carve_extra_device {carveCell [concat $body {{X9 q0_0 VPWR__p9 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.23}}] 0 0 sample} \
    "7 devices"
expectRaise carve_foreign_net {carveCell [concat [lrange $body 0 end-1] {{X9 q0_0 DL__p1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.23}}] 0 0 sample} \
    "DL__p1, which is no net of that cell"
expectRaise carve_wire_across {carveCell [concat $body {{R9 q0_0__p1 VGNDV__p1 10}}] 0 0 sample} "across the edge"
expectRaise carve_other_cell {carveCell $body 1 1 sample} "0 devices"

# ------------------------------------------------------------------------------
# Starting levels
# ------------------------------------------------------------------------------

expectReturn level_high {startLevel q0_0__p1 0.3} "{vdd}"
expectReturn level_low {startLevel QB0_0__p2 0.3} 0.3
expectReturn level_other_cell {list [startLevel q0_1 0.3] [startLevel qb0_1__p1 0.3]} "0.3 {{vdd}}"
expectReturn level_rails {lmap node {VPWR__p1 VPB__p1 BLB3__p1 WL7__p1 VNB__p1 VGNDV__p1 gate__p1} {startLevel $node 0.3}} \
    "{{vdd}} {{vdd}} {{vdd}} 0 0 0.3 0"
expectRaise level_unknown {startLevel DL__p1 0.3} "no starting level for the net of DL__p1"
expectReturn body_nodes {llength [bodyNodes $body]} 19

# Nodesets go on the main nodes only, initial levels on every piece too
set ports {BL0 BLB0 BL1 WL0 VPWR VGNDV VPB VNB}
expectReturn text_nodeset_mains {regexp -all -inline -line {^\.nodeset v\(xcore\.\S+} [coreText $ports "" 0 $body {} .nodeset]} \
    {{.nodeset v(xcore.q0_0)={vdd}} {.nodeset v(xcore.qb0_0)=0}}
expectReturn text_ic_pieces {regexp -all -line {^\.ic v\(xcore\.} [coreText $ports "" 0 $body {} .ic]} 19
expectReturn text_piece {list [piece q0_0__p1] [piece q0_0] [piece vgndv]} {1 0 0}
expectReturn body_nodes_lower {lindex [bodyNodes $body] 0} bl0__p1

# ------------------------------------------------------------------------------
# Settled VGNDV
# ------------------------------------------------------------------------------

# Four sample cells, each standing for one cell of the 2 x 2 core and
# putting 1 pA into VGNDV, against a footer whose currents at 0, 0.1, 0.2
# and 0.3 V are given. Cell 1,1 drops to 0.9 V and 0.85 V at point lostAt.
proc sweepCurve {footer {cellCurrent -1e-12} {lostAt ""}} {
    set curve [dict create v(vg) {0 0.1 0.2 0.3} i(vfoot) $footer]
    foreach cell [sampleCells] {
        lassign $cell row column
        set high {}
        set low {}
        foreach ground {0 0.1 0.2 0.3} {
            lappend high 1.8
            lappend low $ground
        }
        if {$lostAt ne "" && $cell eq {1 1}} {
            lset high $lostAt 0.9
            lset low $lostAt 0.85
        }
        if {[cellData $row $column]} {
            dict set curve v(q$row$column) $high
            dict set curve v(qb$row$column) $low
        } else {
            dict set curve v(q$row$column) $low
            dict set curve v(qb$row$column) $high
        }
        dict set curve i(vc$row$column) [list $cellCurrent $cellCurrent $cellCurrent $cellCurrent]
    }
    return $curve
}

# 4 pA flow in, so against 0, 2, 3 and 6 pA the net is 4, 2, 1 and -2 pA,
# and VGNDV settles at 0.2 + 0.1 x 1 / 3 V
expectNear settled_between {settledGround [sweepCurve {0 2e-12 3e-12 6e-12}] 1.8} [expr {0.2 + 0.1 / 3}] 1e-12
expectNear settled_first_step {settledGround [sweepCurve {0 8e-12 9e-12 10e-12}] 1.8} 0.05 1e-12
expectRaise settled_never {settledGround [sweepCurve {0 1e-12 2e-12 3e-12}] 1.8} "never carries away"
expectRaise settled_cell_lost {settledGround [sweepCurve {0 2e-12 3e-12 6e-12} -1e-12 2] 1.8} "cell 1,1 loses its data at VGNDV of 200.0 mV"
expectNear settled_lost_after {settledGround [sweepCurve {0 2e-12 3e-12 6e-12} -1e-12 3] 1.8} [expr {0.2 + 0.1 / 3}] 1e-12

# ------------------------------------------------------------------------------
# Cells in the core run
# ------------------------------------------------------------------------------

# Every cell holds its data at 1.8 V and 0.3 V, except those that held lists
# as {row column q qb}
proc cellTraces {{changed {}}} {
    set shapes {}
    foreach node [storageNodes] {
        lassign $node row column q qb data
        set vq [expr {$data ? 1.8 : 0.3}]
        set vqb [expr {$data ? 0.3 : 1.8}]
        foreach entry $changed {
            if {[lrange $entry 0 1] eq [list $row $column]} {
                lassign [lrange $entry 2 3] vq vqb
            }
        }
        lappend shapes v(xcore.$q) [list [list 0 $vq]] v(xcore.$qb) [list [list 0 $vqb]]
    }
    return [traces 1e-10 $shapes]
}

expectReturn cells_hold {lostCells [cellTraces] 5e-11 0.3 1.8} {}
expectReturn cells_weak {llength [lostCells [cellTraces {{0 1 1.0 1.6}}] 5e-11 0.3 1.8]} 1
expectReturn cells_flipped {llength [lostCells [cellTraces {{0 0 0.3 1.8}}] 5e-11 0.3 1.8]} 1
expectReturn cells_two_orders {list [llength [lostCells [cellTraces {{0 0 0.3 1.8} {1 1 1.0 1.6}}] 5e-11 0.3 1.8]] \
    [llength [lostCells [cellTraces {{1 1 0.3 1.8} {0 0 1.0 1.6}}] 5e-11 0.3 1.8]]} {2 2}
expectRaise cells_metastable {lostCells [cellTraces {{1 0 1.05 1.0}}] 5e-11 0.3 1.8} "cell 1,0 sits at Q = 1050.0 mV, QB = 1000.0 mV"
# A cell holding 749 mV of 1500 mV is lost, one holding 751 mV is not
expectReturn cells_just_under {llength [lostCells [cellTraces {{0 0 1.049 0.3}}] 5e-11 0.3 1.8]} 1
expectReturn cells_just_over {llength [lostCells [cellTraces {{0 0 1.051 0.3}}] 5e-11 0.3 1.8]} 0

# ------------------------------------------------------------------------------
# Core run
# ------------------------------------------------------------------------------

# VGNDV settles at 300 mV, drifts by drift once free, falls to 0 after STBY
# falls at 0.8 ns, and rises to bounce while the row is read
proc coreTraces {{drift 0} {bounce 0.03} {early 0}} {
    set cells [cellTraces]
    set times {}
    for {set step 0} {$step <= 3400} {incr step 10} {
        lappend times [expr {$step * 1e-12}]
    }
    set ground {{0 0.3} {3e-10 0.3}}
    lappend ground [list 8e-10 [expr {0.3 + $drift}]] {8.5e-10 0.3} {1.25e-9 0}
    lappend ground {2.3e-9 0} [list 2.4e-9 [expr {$bounce + $early}]] [list 2.8e-9 $bounce] {3.3e-9 0.02}
    set shapes [list v(vgndv) $ground \
        v(stby) {{0 1.8} {8e-10 1.8} {8.5e-10 0}} \
        i(vpwr) {{0 -4e-11}} i(vpb) {{0 -5e-11}} i(vbl) {{0 -1e-11}}]
    set columns [dict create time $times]
    foreach {name corners} $shapes {
        dict set columns $name [lmap time $times {piecewise $corners $time}]
    }
    # The cells hold one level throughout, but after wake-up they must hold
    # across the whole supply, which the 0.3 V low level of cellTraces still
    # does
    dict for {name values} $cells {
        if {$name eq "time"} continue
        dict set columns $name [lrepeat [llength $times] [lindex $values 0]]
    }
    return $columns
}

set figures [coreFigures [coreTraces] 0.3 1.8]
expectNear core_settled {dict get $figures settled} 0.3 1e-12
# STBY reaches 0.9 V at 825 ps, and VGNDV falls from 0.3 V at 850 ps to 0 at
# 1250 ps, so it crosses 50 mV at 850 + 400 x 5 / 6 ps
expectNear core_wakeup {dict get $figures wakeup} [expr {(850 + 400 * 5.0 / 6 - 825) * 1e-12}] 1e-15
expectNear core_bounce {dict get $figures bounce} 0.03 1e-12
expectNear core_bounce_early {dict get [coreFigures [coreTraces 0 0.03 0.01] 0.3 1.8] bounce} 0.04 1e-12
expectNear core_bounce_late {dict get [coreFigures [coreTraces 0 0.05 -0.02] 0.3 1.8] bounce} 0.05 1e-12
expectReturn core_lost {dict get $figures lost} {}
expectNear core_drift_under {dict get [coreFigures [coreTraces 0.0049] 0.3 1.8] drift} 0.0049 1e-12
expectRaise core_drift_over {coreFigures [coreTraces 0.0051] 0.3 1.8} "moves by 5.10 mV"
expectRaise core_drift_down {coreFigures [coreTraces -0.0051] 0.3 1.8} "moves by -5.10 mV"
set short [coreTraces]
dict for {name values} $short {
    dict set short $name [lrange $values 0 300]
}
expectRaise core_short {coreFigures $short 0.3 1.8} "before its plan"

# ------------------------------------------------------------------------------
# Currents and gmin
# ------------------------------------------------------------------------------

# The array's supplies deliver 40, 50 and 10 pA and the footer cell's 500 pA
proc pointTraces {{footer -5e-10}} {
    return [dict create time {0 1e-3 2e-3} i(vpwr) {-4e-11 -4e-11 -4e-11} i(vpb) {-5e-11 -5e-11 -5e-11} \
        i(vbl) {-1e-11 -1e-11 -1e-11} i(vfp) [lrepeat 3 $footer]]
}
expectNear supply_array {supplyCurrent [pointTraces] 0 [arraySupplies]} 1e-10 1e-20
expectNear supply_every {supplyCurrent [pointTraces] 0 [concat [arraySupplies] [footerSupplies]]} 6e-10 1e-20
expectNear supply_footer {supplyCurrent [pointTraces] 0 [footerSupplies]} 5e-10 1e-20
expectNear supply_footer_small {supplyCurrent [pointTraces -1e-13] 0 [concat [arraySupplies] [footerSupplies]]} 1.001e-10 1e-20
expectRaise supply_missing {supplyCurrent [dict remove [pointTraces] i(vfp)] 0 [concat [arraySupplies] [footerSupplies]]} \
    "hold no i\\(vfp\\)"
expectRaise supply_backwards {supplyCurrent [dict create time {0 1e-9} i(vpwr) {1e-11 1e-11} i(vpb) {0 0} i(vbl) {0 0}] 5e-10 [arraySupplies]} \
    "positive current is expected"
expectRaise supply_footer_backwards {supplyCurrent [pointTraces 1e-12] 0 [footerSupplies]} "i\\(vfp\\) deliver -1e-12 A"

# The operating point is written as three equal points of a sweep
set point [operatingPoint $cases/point_good.dat [pointProbes]]
expectNear point_ground {valueAt [trace $point time] [trace $point v(vgndv)] 0} 0.3468 1e-12
expectNear point_every {supplyCurrent $point 0 [concat [arraySupplies] [footerSupplies]]} 6.351e-10 1e-16
expectReturn point_cells {lostCells $point 0 0.3468 1.8} {}
expectRaise point_no_footer {operatingPoint $cases/point_no_footer.dat [pointProbes]} "has no column i\\(vfp\\)"
expectRaise point_garbled {operatingPoint $cases/point_garbled.dat [pointProbes]} "not a finite number"
expectRaise point_missing {operatingPoint $cases/absent.dat [pointProbes]} "missing"
set tied [operatingPoint $cases/tied_good.dat [tiedProbes]]
expectNear tied_array {supplyCurrent $tied 0 [arraySupplies]} 8.2234e-10 1e-16
expectReturn tied_cells {lostCells $tied 0 0 1.8} {}
expectRaise tied_no_footer {supplyCurrent $tied 0 [concat [arraySupplies] [footerSupplies]]} "hold no i\\(vfp\\)"
expectRaise point_late {operatingPoint $cases/point_late.dat [pointProbes]} "does not start at the operating point"
expectRaise point_flipped {operatingPoint $cases/point_flipped.dat [pointProbes]} "v\\(xcore.q0_0\\) moves by -1453.200 mV"

# 1e-18 S x 1.8 V x 100 junctions is 1.8e-16 A, 1 % of 1.8e-14 A
expectNear gmin_share {gminShare 1e-18 1.8 100 {1e-12 2e-12}} 1.8e-4 1e-12
expectNear gmin_least_first {gminShare 1e-18 1.8 100 {2e-14 1e-12}} 9e-3 1e-12
expectNear gmin_least_last {gminShare 1e-18 1.8 100 {1e-12 2e-14}} 9e-3 1e-12
expectNear gmin_just_under {gminShare 1e-18 1.8 100 {1.81e-14}} [expr {1.8e-16 / 1.81e-14}] 1e-12
expectRaise gmin_just_over {gminShare 1e-18 1.8 100 {1.79e-14}} "1.006 % of the smallest current"
expectRaise gmin_negative {gminShare 1e-18 1.8 100 {1e-12 -1e-13}} "not positive"

expectReturn junction_count {junctions $body} 14
expectRaise junction_none {junctions {{R1 a b 10}}} "no MOS device"

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

expectReturn deck_gmin {deckGmin [readText benches/standby.sp]} 1e-18
expectRaise deck_gmin_twice {deckGmin [readText $cases/options_twice.sp]} "sets gmin 2 times"
expectReturn hold_margin {holdMargin $cases/butterfly_good.log} 628.150
expectRaise hold_margin_missing {holdMargin $cases/butterfly_none.log} "no single snm_mv"
expectRaise hold_margin_garbled {holdMargin $cases/butterfly_garbled.log} "no single snm_mv"
expectRaise chunks_missing {logRecord $cases/sweep_none.log chunks 1} "gives no chunks"
expectRaise chunks_garbled {logRecord $cases/sweep_garbled.log chunks 1} "not a finite number"
expectRaise log_unfinished {logRecord $cases/sweep_unfinished.log chunks 1} "ends before the deck's last line"
expectRaise curve_garbled {readCurve $cases/standby_garbled.dat [coreProbes] transient} "not a finite number"
expectRaise curve_missing {readCurve $cases/absent.dat [coreProbes] transient} "missing"
expectRaise curve_column {readCurve $cases/standby_short.dat {v(vgndv) i(vfoot)} transient} "has no column i\\(vfoot\\)"

# ------------------------------------------------------------------------------
# Second method
# ------------------------------------------------------------------------------

# VGNDV rising by moved over the last fifth of a 10 ns run, to 0.5 V
proc settleTraces {moved} {
    return [dict create time {0 8e-9 1e-8} v(vgndv) [list 0 [expr {0.5 - $moved}] 0.5] \
        i(vpwr) {-1e-9 -1e-9 -1e-9} i(vpb) {0 0 0} i(vbl) {0 0 0} i(vfp) {-2e-10 -2e-10 -2e-10}]
}
expectReturn settle_end {lmap value [settledEnd [settleTraces 0.0009]] {format %.3g $value}} {0.5 1.2e-09 2e-10}
expectRaise settle_moving {settledEnd [settleTraces 0.0011]} "moves by 1.10 mV"
expectRaise settle_falling {settledEnd [settleTraces -0.0011]} "moves by -1.10 mV"
expectNear compare_inside_high {compareFigure VGNDV 1.099 1.0} 1.099 1e-12
expectNear compare_inside_low {compareFigure VGNDV 0.901 1.0} 0.901 1e-12
expectRaise compare_outside_high {compareFigure VGNDV 1.101 1.0} "ratio 1.101, outside 10 %"
expectRaise compare_outside_low {compareFigure VGNDV 0.899 1.0} "ratio 0.899, outside 10 %"
expectReturn bench_figure {benchFigure $cases/butterfly_good.log snm_mv} 628.150
expectRaise bench_figure_missing {benchFigure $cases/butterfly_none.log snm_mv} "does not print snm_mv once"
expectRaise bench_figure_garbled {benchFigure $cases/butterfly_garbled.log snm_mv} "does not print snm_mv once"

if {$failed} {
    exit 1
}
