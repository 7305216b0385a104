# ==============================================================================
# test_decoder.tcl
# Unit tests of the decoder bench's reduction
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

source benches/compare_decoder.tcl

set cases tests/cases/decoder
set failed 0
set supply 1.62

# Two rows and two columns keep the cases small
set rows    2
set columns 2


# Cycles of 2 ns from 0.2 ns. In each, WLEN rises from 0.5 to 0.55 ns and
# falls from 1.7 to 1.75 ns after the cycle's start, and the addressed far
# end rises from rise to rise + 100 ps after WLEN starts, and falls likewise.
set starts {2e-10 2.2e-09 4.2e-09}

proc cycleShapes {delays {peaks {1.62 1.62}} {strays {0 0}}} {
    global supply
    set enable {{0 0}}
    set shapes {}
    foreach start {2e-10 2.2e-09} delay $delays {
        set on [expr {$start + 3e-10}]
        set off [expr {$start + 1.5e-9}]
        lappend enable [list $on 0] [list [expr {$on + 5e-11}] $supply] [list $off $supply] \
            [list [expr {$off + 5e-11}] 0]
    }
    dict set shapes v(wlen) $enable
    foreach row {0 1} start {2e-10 2.2e-09} delay $delays peak $peaks stray $strays {
        set on [expr {$start + 3e-10 + $delay}]
        set off [expr {$start + 1.5e-9 + $delay}]
        set other [expr {$row == 0 ? 2.2e-09 : 2e-10}]
        set line [list {0 0} [list $on 0] [list [expr {$on + 1e-10}] $peak] [list $off $peak] \
            [list [expr {$off + 1e-10}] 0]]
        if {$stray > 0} {
            set at [expr {$other + 1e-9}]
            set line [lsort -real -index 0 [concat $line [list [list [expr {$at - 5e-11}] 0] [list $at $stray] \
                [list [expr {$at + 5e-11}] 0]]]]
        }
        dict set shapes v(wl$row) $line
        dict set shapes v(far$row) $line
    }
    return [traces 4.3e-09 $shapes]
}

# ------------------------------------------------------------------------------
# Far ends
# ------------------------------------------------------------------------------

expectReturn far_ends {farEnds [readText $cases/core_rc.spice]} {{0 WL0__LABEL3XT3 1 WL1__LABEL8XT5} 1}
expectReturn far_ends_reversed {farEnds [readText $cases/core_reversed.spice]} {{0 WL0__LABEL3XT3 1 WL1__LABEL8XT5} 1}
expectReturn far_ends_schematic {farEnds [readText $cases/core_schematic.spice]} {{0 WL0 1 WL1} 0}
expectRaise far_end_missing {farEnds [readText $cases/core_missing_row.spice]} \
    "no access device of row 1 touches BL1"
expectRaise far_end_twice {farEnds [readText $cases/core_twice.spice]} "two access devices of row 0 touch BL1"
expectRaise core_unclosed {farEnds [readText $cases/core_unclosed.spice]} "has no .ends"
expectRaise core_absent {farEnds [readText $cases/core_absent.spice]} "core_absent.spice"

# Coupling goes to ground at both ends unless it joins two word lines
expectReturn ground_static {lrange [split [groundStatic [readText $cases/core_coupled.spice]] \n] 2 9} \
    {{C1a WL0__n1 0 1e-15} {C1b BL0__n2 0 1e-15} {C2a BL0__n2 0 2e-15} {C2b VGNDV__n3 0 2e-15} {C3 WL0__n1 WL1 3e-16} {C4a q0_0__n5 0 4e-16} {C4b VPWR 0 4e-16} {R1 WL0 WL0__n1 100}}
expectRaise ground_nothing {groundStatic [readText $cases/core_wordlines.spice]} "holds no coupling capacitor other than"

# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------

set rows 2
expectReturn cycles {
    lassign [runTimes $cases/log_good.txt] starts last
    list [lmap time $starts {format %.4g $time}] $last
} {{2e-10 2.2e-09 4.2e-09} 4.2e-09}
expectReturn cycles_stopped {lindex [runTimes $cases/log_stopped.txt] 1} 1.5e-09
expectRaise cycles_twice {runTimes $cases/log_twice.txt} "gives its cycles twice"
expectRaise cycles_garbled {runTimes $cases/log_garbled.txt} "'two' is not a finite number"
expectRaise cycles_none {runTimes $cases/log_none.txt} "ends before the deck's last line"
expectRaise cycles_no_end {runTimes $cases/log_no_end.txt} "gives no end"
expectRaise cycles_end_outside {runTimes $cases/log_end_outside.txt} "outside its plan"
expectRaise cycles_short {runTimes $cases/log_short.txt} "too short for 2 addresses"

# A parabola v = t^2 on a 1 s grid crosses 2 at 1.4142 s, where the chord
# between 1 and 2 s gives 1.3333 s; on a straight line both agree
set grid {0.0 1.0 2.0 3.0}
expectNear smooth_parabola {smoothCrossing $grid {0.0 1.0 4.0 9.0} 2.0 1 0} 1.41421 1e-4
expectNear smooth_line {smoothCrossing $grid {0.0 1.0 2.0 3.0} 1.5 1 0} 1.5 1e-9
expectNear smooth_falling {smoothCrossing $grid {9.0 4.0 1.0 0.0} 2.0 -1 0} 1.58579 1e-4
expectNear smooth_last {smoothCrossing $grid {0.0 0.0 1.0 4.0} 2.0 1 0} 2.41421 1e-4
expectReturn smooth_never {smoothCrossing $grid {0.0 1.0 2.0 3.0} 5.0 1 0} {}

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

expectReturn clean {addressErrors [cycleShapes {5e-11 5e-11}] $starts $supply 1} {}

# 10 % of 1.62 V is 162 mV, and 90 % is 1458 mV
expectReturn stray_under {dict keys [addressErrors [cycleShapes {5e-11 5e-11} {1.62 1.62} {0.161 0}] $starts $supply 1]} {}
expectReturn stray_over {dict keys [addressErrors [cycleShapes {5e-11 5e-11} {1.62 1.62} {0.163 0}] $starts $supply 1]} {1}
expectReturn stray_over_row1 {dict keys [addressErrors [cycleShapes {5e-11 5e-11} {1.62 1.62} {0 0.163}] $starts $supply 1]} {0}
expectReturn low_over {dict keys [addressErrors [cycleShapes {5e-11 5e-11} {1.459 1.62}] $starts $supply 1]} {}
expectReturn low_under {dict keys [addressErrors [cycleShapes {5e-11 5e-11} {1.457 1.62}] $starts $supply 1]} {0}

# A run stopped in the second cycle with both word lines raised: the first
# cycle is clean, the second is judged up to the stop
set stopped [cycleShapes {5e-11 5e-11} {1.62 1.62} {0.9 0}]
dict for {name values} $stopped {
    dict set stopped $name [lrange $values 0 3200]
}
expectReturn stopped_errors {dict keys [addressErrors $stopped $starts $supply 1]} {1}
expectReturn stopped_raised {raisedAtEnd $stopped $supply} {WL0 WL1}
expectReturn stopped_times {llength [edgeTimes $stopped $starts $supply 1]} 1
expectReturn clean_raised {raisedAtEnd [cycleShapes {5e-11 5e-11}] $supply} {}

# A word line still high when the next address arrives is a stray of that
# cycle
expectReturn late_fall {dict keys [addressErrors [cycleShapes {5e-10 5e-11}] $starts $supply 1]} {1}

# ------------------------------------------------------------------------------
# Times
# ------------------------------------------------------------------------------

# WLEN crosses 50 % 25 ps after it starts, the far end 50 ps after its own
# start, so the delay is the far end's start plus 25 ps
expectNear delay {greatest [edgeTimes [cycleShapes {5e-11 1e-10}] $starts $supply 1] delay} 1.25e-10 1e-14
expectNear delay_swapped {greatest [edgeTimes [cycleShapes {1e-10 5e-11}] $starts $supply 1] delay} 1.25e-10 1e-14
expectNear delay_fall {greatest [edgeTimes [cycleShapes {5e-11 1e-10}] $starts $supply 1] delayFall} 1.25e-10 1e-14
expectNear rise {greatest [edgeTimes [cycleShapes {5e-11 1e-10}] $starts $supply 1] rise} 8e-11 1e-14
expectNear fall {greatest [edgeTimes [cycleShapes {5e-11 1e-10}] $starts $supply 1] fall} 8e-11 1e-14
expectReturn no_swing {llength [edgeTimes [cycleShapes {5e-11 5e-11} {1.62 0}] $starts $supply 1]} 1

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

proc cellTraces {q00 {q11 1.62}} {
    set shapes {}
    foreach row {0 1} {
        foreach column {0 1} {
            set q [expr {[cellData $row $column] ? 1.62 : 0}]
            if {$row == 0 && $column == 0} { set q $q00 }
            if {$row == 1 && $column == 1} { set q $q11 }
            dict set shapes v(xcore.q${row}_$column) [list [list 0 $q] [list 1e-9 $q]]
            dict set shapes v(xcore.qb${row}_$column) [list [list 0 [expr {1.62 - $q}]] [list 1e-9 [expr {1.62 - $q}]]]
        }
    }
    return [traces 1e-9 $shapes]
}

expectReturn cells_held {checkCells [cellTraces 1.62] $supply} {}
expectRaise cell_flipped {checkCells [cellTraces 0] $supply} "row 0, column 0 has Q - QB = -1620.0 mV"
expectRaise cell_unresolved {checkCells [cellTraces 1.62 0.9] $supply} "row 1, column 1 has Q - QB = 180.0 mV"

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

set empty [file join [pwd] build/tests/decoder_empty]
file delete -force $empty
file mkdir $empty
expectRaise no_log {cd $empty; try {printFigures 1} finally {cd $root}} "decoder.log"

# ------------------------------------------------------------------------------
# Elmore and driver resistance
# ------------------------------------------------------------------------------

# Ladder: 1 kohm to A (1 fF), 2 kohm on to B (2 fF), so A has 3 ps and B 7 ps
set ladder {{S A 1000} {A B 2000}}
expectNear elmore_near {dict get [elmore $ladder {A 1e-15 B 2e-15} S] A} 3e-12 1e-18
expectNear elmore_far {dict get [elmore $ladder {A 1e-15 B 2e-15} S] B} 7e-12 1e-18
expectNear elmore_swapped {dict get [elmore {{A B 2000} {S A 1000}} {B 2e-15 A 1e-15} S] B} 7e-12 1e-18

# Two equal paths of 2 kohm in parallel act as 1 kohm
expectNear elmore_mesh {dict get [elmore {{S A 2000} {S A 2000}} {A 1e-15} S] A} 1e-12 1e-18
expectRaise elmore_floating {elmore {{S A 1000} {B C 1000}} {C 1e-15} S} "has no path to the source"
expectRaise elmore_stray_cap {elmore $ladder {D 1e-15} S} "capacitance at D"
expectRaise elmore_no_source {elmore {{A B 1000}} {B 1e-15} S} "no resistor reaches the source"

set body [split [readText $cases/core_network.spice] \n]
expectReturn network {
    lassign [netNetwork $body WL0] resistors capacitance
    list $resistors [dict map {node value} $capacitance {format %.4g $value}]
} {{{WL0 WL0__N1 100.0} {WL0__N1 WL0__T2 200.0} {WL0__N1 WL0__T3 300.0}} {WL0__N1 1e-15 WL0__T2 3e-15}}
expectRaise network_bridge {netNetwork $body WL1} "R9 joins WL1 to another net"
expectRaise network_none {netNetwork $body WL2} "no wire resistance on WL2"
expectReturn gates {gateNodes $body WL0} {WL0__T2 WL0__T3}

# Pull-up: 1.8 V across the device at 0 V out, a linear 10 kohm gives 10 kohm
set linear {}
for {set step 0} {$step <= 36} {incr step} {
    set out [expr {$step * 0.05}]
    lappend linear [list $out [expr {(1.8 - $out) / 1e4}]]
}
expectNear resistance_up {equivalentResistance $linear 1.8 1} 1e4 1e-6
set pulling {}
foreach point $linear {
    lassign $point out current
    lappend pulling [list $out [expr {-$out / 2e4}]]
}
expectNear resistance_down {equivalentResistance $pulling 1.8 -1} 2e4 1e-6
expectRaise resistance_sense {equivalentResistance $pulling 1.8 1} "the wrong way"
expectRaise resistance_sparse {equivalentResistance [lrange $linear 0 5] 1.8 1} "too few"

# W L eox / tox: 0.97 um by 0.15 um at 4.23 nm is 1.187 fF
expectNear gate_pfet {gateCapacitance {X1 out in vpwr vpwr sky130_fd_pr__pfet_01v8 ad=0.25 w=0.97 l=0.15}} 1.1867e-15 1e-19
expectNear gate_nfet {gateCapacitance {X2 out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.49}} 6.1127e-16 1e-19
expectRaise gate_unknown {gateCapacitance {X3 out in 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5}} "whose oxide is not known"
expectRaise gate_no_width {gateCapacitance {X4 out in 0 0 sky130_fd_pr__nfet_01v8 ad=1 l=0.15}} "gives no w"

expectReturn driver_text {lrange [driverText [split [readText $cases/decoder_driver.spice] \n] 1] 0 1} \
    {{xdriver0 out in 0 0 sky130_fd_pr__nfet_01v8 w=0.49 l=0.15
xdriver1 vpwr in out vpwr sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
} 2}
expectRaise driver_stray {driverText [split [readText $cases/decoder_driver.spice] \n] 0} "reaches PA0"
expectRaise driver_none {driverText [split [readText $cases/decoder_driver.spice] \n] 2} "no driver of WL2"

expectReturn log_record {logRecord $cases/step_good.txt delays 2} {3.45e-11 2.81e-11}
expectRaise log_record_twice {logRecord $cases/step_twice.txt delays 2} "gives its delays twice"
expectRaise log_record_none {logRecord $cases/step_none.txt delays 2} "gives no delays"

# The rising step delay against the falling Elmore of run S3-1X: a swapped
# edge should fail, but the two edges differ by only a quarter
expectRaise agree_swapped {compareDelay rising 34.78e-12 28.13e-12} "apart"

# A delay just past the agreement fails, one just inside passes
expectNear agree_inside {compareDelay rising 1.29e-10 1e-10} 1.29 1e-9
expectRaise agree_outside {compareDelay rising 1.31e-10 1e-10} "31.0 % apart"
expectRaise agree_low {compareDelay falling 0.69e-10 1e-10} "the falling delay"

exit [expr {$failed > 0}]
