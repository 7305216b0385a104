# ==============================================================================
# compare_standby.tcl
# Settled standby state against a long transient
# ==============================================================================

# Run from the repository root after signoff run signoff/wakel_array.toml,
# or give the run folder of the standby bench at a 125 C corner.

source [file join [file dirname [info script]] standby.tcl]

set folder    build/signoff/wakel_array/spec/standby/fs
set agreement 0.10

# The transient must have settled: VGNDV may move by no more than this over
# the last fifth of the run, in V
set settleLimit 1e-3
set settle      50e-6

# Figures of the bench's own log
proc benchFigure {path name} {
    set values [regexp -all -line -inline "^$name = (\\S+)\$" [readText $path]]
    if {[llength $values] != 2 || ![finiteNumber [lindex $values 1]] || [lindex $values 1] <= 0} {
        error "$path does not print $name once as a positive number"
    }
    return [lindex $values 1]
}

# VGNDV, every supply's current and the footer cell's own at the end of the
# long run, once settled
proc settledEnd {traces} {
    global settleLimit
    set times [trace $traces time]
    set ground [trace $traces v(vgndv)]
    set end [lindex $times end]
    set moved [expr {[lindex $ground end] - [valueAt $times $ground [expr {0.8 * $end}]]}]
    if {abs($moved) > $settleLimit} {
        error [format "VGNDV still moves by %.2f mV over the last fifth of the transient" [expr {1e3 * $moved}]]
    }
    return [list [lindex $ground end] [supplyCurrent $traces $end [concat [arraySupplies] [footerSupplies]]] \
        [supplyCurrent $traces $end [footerSupplies]]]
}

proc compareFigure {name long bench} {
    global agreement
    set ratio [expr {$long / $bench}]
    if {abs($ratio - 1) > $agreement} {
        error [format "%s is %.4g after the long transient against %.4g from the bench, ratio %.3f, outside %.0f %%" \
            $name $long $bench $ratio [expr {100 * $agreement}]]
    }
    return $ratio
}

proc main {} {
    global folder settle argv core footer spiceInit benchDir
    if {[llength $argv] > 1} {
        fail "usage: tclsh benches/compare_standby.tcl ?folder?"
    }
    if {[llength $argv]} {
        set folder [lindex $argv 0]
    }
    foreach name {command.log header.spice standby_cells.spice} {
        if {![file isfile $folder/$name]} {
            error "$folder holds no $name; run the standby bench at a 125 C corner first"
        }
    }
    set log $folder/command.log
    set ground [expr {1e-3 * [benchFigure $log vgnd_mv]}]
    set ratio [benchFigure $log leakage_ratio]
    set tied [expr {1e-12 * [benchFigure $log tied_pa]}]
    set driver [expr {1e-12 * [benchFigure $log driver_pa]}]
    if {![regexp -line {^\.temp 125(\.0*)?$} [readText $folder/header.spice]]} {
        error "$folder/header.spice is not a run at 125 C"
    }

    set text [readText $folder/standby_cells.spice]
    cd $folder
    writeText .spiceinit [string trimleft $spiceInit]
    writeText standby_settle_dut.spice [coreText [subcircuitPorts $text $core] [subcircuitPorts $text $footer] 0 \
        [subcircuitBody $text $core] [subcircuitBody $text $footer]]
    writeText standby_settle.sp [composeDeck $benchDir/standby_settle.sp "* $core entering standby behind $footer" \
        [list [file normalize header.spice] [file normalize standby_cells.spice]] [list settle $settle]]
    runSpice standby_settle.sp standby_settle.log
    readLog standby_settle.log
    lassign [settledEnd [readCurve standby_settle.dat [concat v(vgndv) [arraySupplies] [footerSupplies]] transient]] longGround standby longDriver

    set groundRatio [compareFigure VGNDV $longGround $ground]
    set leakageRatio [compareFigure "the leakage ratio" [expr {$tied / $standby}] $ratio]
    set driverRatio [compareFigure "the footer cell's own current" $longDriver $driver]
    puts [format "VGNDV: %.2f mV after %.0f us, %.2f mV from the bench, ratio %.3f within %.0f %%" \
        [expr {1e3 * $longGround}] [expr {1e6 * $settle}] [expr {1e3 * $ground}] $groundRatio 10]
    puts [format "leakage ratio: %.3f after the transient, %.3f from the bench, ratio %.3f within %.0f %%" \
        [expr {$tied / $standby}] $ratio $leakageRatio 10]
    puts [format "footer cell's own current: %.4g pA after the transient, %.4g pA from the bench, ratio %.3f within %.0f %%" \
        [expr {1e12 * $longDriver}] [expr {1e12 * $driver}] $driverRatio 10]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        fail $message
    }
}
