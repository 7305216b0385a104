# ==============================================================================
# compare_bitline.tcl
# Time to 150 mV against I t / C at the slow corner
# ==============================================================================

# Run from the repository root. Extra arguments go to signoff sim.

source [file join [file dirname [info script]] column.tcl]

set config    signoff/wakel_column.toml
set out       build/signoff/wakel_column.sim.bitline
set work      build/crosscheck/bitline
set corner    ss
set agreement 0.25

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The t150_ps of the read of column 0, the first read that the bench prints
proc firstTime {path} {
    set text [readText $path]
    set reads [regexp -all -line -inline {^note: column (\d+) reads (\d) after} $text]
    set times [regexp -all -line -inline {^t150_ps = (\S+)$} $text]
    if {[llength $reads] != 6 || [llength $times] != 4} {
        error "$path prints [expr {[llength $reads] / 3}] reads and [expr {[llength $times] / 2}] times to 150 mV, where 2 of each were expected"
    }
    if {[lindex $reads 1] != 0 || [lindex $reads 2] != 0} {
        error "the first read of $path is of column [lindex $reads 1] holding [lindex $reads 2], not of column 0 holding 0"
    }
    set value [lindex $times 1]
    if {![finiteNumber $value] || $value <= 0} {
        error "$path prints t150_ps = '$value', which is not a positive number"
    }
    return [expr {$value * 1e-12}]
}

# Capacitance of BL0 and DL in farads and the read current in amperes, from
# the log of benches/bitline_cap.sp
proc readMeasures {path} {
    set text [readLog $path]
    set found [dict create]
    foreach line [split $text \n] {
        set kind [lindex [words $line] 0]
        if {$kind ni {capacitance current}} continue
        if {[dict exists $found $kind]} {
            error "$path gives its $kind twice"
        }
        dict set found $kind [numbers $path $line [expr {$kind eq "capacitance" ? 2 : 1}]]
    }
    foreach kind {capacitance current} {
        if {![dict exists $found $kind]} {
            error "$path gives no $kind"
        }
    }
    lassign [dict get $found capacitance] bitLine dataLine
    set current [dict get $found current]
    foreach name {bitLine dataLine current} {
        if {[set $name] <= 0} {
            error "$path gives a $name of [set $name], which is not positive"
        }
    }
    return [list $bitLine $dataLine $current]
}

# I t / C: the time that the read current takes to move the bit line and the
# data line joined to it by the sense swing
proc handTime {bitLine dataLine current} {
    global threshold
    return [expr {($bitLine + $dataLine) * $threshold / $current}]
}

proc compareTimes {simulated hand} {
    global agreement
    set ratio [expr {$simulated / $hand}]
    if {abs($ratio - 1) > $agreement} {
        error [format "t150 is %.2f ps in the bench and %.2f ps by I t / C, %.1f %% apart, more than %.0f %%" \
            [expr {$simulated * 1e12}] [expr {$hand * 1e12}] [expr {100 * abs($ratio - 1)}] [expr {100 * $agreement}]]
    }
    return $ratio
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {} {
    global config out work corner agreement argv benchDir spiceInit
    set command [list signoff sim $config bitline --corner $corner {*}$argv]

    # A log of an earlier call must never stand in for this one
    file delete -force $out $work
    lassign [runEchoed $command] status
    if {$status} {
        fail "signoff sim failed"
    }
    set run $out/spec/bitline/$corner
    if {[catch {firstTime $run/command.log} simulated]} {
        fail $simulated
    }

    # Capacitance and current on the same header and netlist
    file mkdir $work
    set header [file normalize $run/header.spice]
    set plan [plan bitline 2]
    if {[catch {
        set text [readText $run/cells.spice]
        set ports [subcircuitPorts $text wakel_column16]
        writeText $work/cells.spice [exposeNets $text wakel_column16 {BL0 DL}]
        writeText $work/column_dut.spice [instanceText $plan wakel_column16 $ports {bl dl}]
        writeText $work/.spiceinit [string trimleft $spiceInit]
        writeText $work/bitline_cap.sp [composeDeck $benchDir/bitline_cap.sp "* wakel_column16 bit-line capacitance" \
            [list $header [file normalize $work/cells.spice]] {}]
        set here [pwd]
        cd $work
        set code [catch {runSpice bitline_cap.sp bitline_cap.log} message]
        cd $here
        if {$code} { error $message }
        lassign [readMeasures $work/bitline_cap.log] bitLine dataLine current
        set hand [handTime $bitLine $dataLine $current]
        set ratio [compareTimes $simulated $hand]
    } message]} {
        fail $message
    }

    puts [format "BL0 %.3f fF, DL %.3f fF, read current %.2f uA at %s" \
        [expr {$bitLine * 1e15}] [expr {$dataLine * 1e15}] [expr {$current * 1e6}] $corner]
    puts [format "t150: %.2f ps in the bench, %.2f ps by I t / C, ratio %.3f within %.0f %%" \
        [expr {$simulated * 1e12}] [expr {$hand * 1e12}] $ratio [expr {100 * $agreement}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
