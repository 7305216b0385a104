# ==============================================================================
# write_trip.tcl
# Write trip and word-line margin from the ramps
# ==============================================================================

set usage "usage: tclsh benches/write_trip.tcl ?folder?"

# The bench ramps in steps under 0.5 mV. Steps up to 10 mV are accepted so
# that the test traces stay small, but the two samples around the crossing
# must lie within 2 mV of ramp, because the figure is interpolated there.
set stateLimit    0.5
set edgeLimit     0.5e-3
set stepLimit     10e-3
set crossingLimit 2e-3
set holdLimit     1e-3
set supplyLimit   1e-6

# Written level, ramped line, its start and end, and the lines held meanwhile,
# as fractions of vdd
set parts {
    trip0 0 v(bl)  1 0 {v(wl) 1 v(blb) 1}
    trip1 1 v(blb) 1 0 {v(wl) 1 v(bl)  1}
    wl0   0 v(wl)  0 1 {v(bl) 0 v(blb) 1}
    wl1   1 v(wl)  0 1 {v(bl) 1 v(blb) 0}
}

source [file join [file dirname [info script]] wrdata.tcl]

# ------------------------------------------------------------------------------
# Trace checks
# ------------------------------------------------------------------------------

proc checkHeld {path columns held supply} {
    global holdLimit
    foreach {name level} $held {
        set target [expr {$level * $supply}]
        foreach value [dict get $columns $name] {
            if {abs($value - $target) > $holdLimit} {
                fail "$path: $name reaches [millivolts $value] mV, off its [millivolts $target] mV during the ramp"
            }
        }
    }
}

proc checkRamp {path values name start end supply} {
    global edgeLimit stepLimit
    set from [expr {$start * $supply}]
    set to [expr {$end * $supply}]
    set direction [expr {$to > $from ? 1 : -1}]
    if {abs([lindex $values 0] - $from) > $edgeLimit} {
        fail "$path: the ramp of $name starts at [millivolts [lindex $values 0]] mV, not at [millivolts $from] mV"
    }
    if {abs([lindex $values end] - $to) > $edgeLimit} {
        fail "$path: the ramp of $name ends at [millivolts [lindex $values end]] mV, not at [millivolts $to] mV"
    }
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        set step [expr {($b - $a) * $direction}]
        if {$step < 0} {
            fail "$path: the ramp of $name turns back at [millivolts $a] mV"
        }
        if {$step > $stepLimit + 1e-9} {
            fail "$path: the ramp of $name steps by [millivolts $step] mV at [millivolts $a] mV, coarser than [millivolts $stepLimit] mV"
        }
    }
}

# Q is high before a 0 is written and low before a 1, by at least half of
# vdd at the start, and the other way round at the end of the ramp.
proc checkState {path difference data supply where} {
    global stateLimit
    if {$where eq "start"} {
        set level [expr {1 - $data}]
        set value [lindex $difference 0]
    } else {
        set level $data
        set value [lindex $difference end]
    }
    if {(2 * $level - 1) * $value < $stateLimit * $supply} {
        fail "$path: Q minus QB is [millivolts $value] mV at the $where of the ramp, so the cell does not hold Q at $level"
    }
}

# ------------------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------------------

# The ramped line where Q crosses QB, interpolated linearly between the two
# samples around the one change of sign of Q minus QB
proc crossing {path difference ramp name} {
    global crossingLimit
    set changes {}
    set count [llength $difference]
    for {set index 0} {$index < $count - 1} {incr index} {
        set d0 [lindex $difference $index]
        set d1 [lindex $difference [expr {$index + 1}]]
        if {($d0 > 0) != ($d1 > 0)} {
            lappend changes $index
        }
    }
    if {[llength $changes] == 0} {
        fail "$path: Q never crosses QB during the ramp of $name"
    }
    if {[llength $changes] > 1} {
        set where {}
        foreach index $changes {
            lappend where [millivolts [lindex $ramp $index]]
        }
        fail "$path: Q minus QB changes sign [llength $changes] times during the ramp of $name (near [join $where {, }] mV), so the cell jumped"
    }

    set index [lindex $changes 0]
    set d0 [lindex $difference $index]
    set d1 [lindex $difference [expr {$index + 1}]]
    set r0 [lindex $ramp $index]
    set r1 [lindex $ramp [expr {$index + 1}]]
    if {abs($r1 - $r0) > $crossingLimit + 1e-9} {
        fail "$path: Q crosses QB between samples [millivolts [expr {abs($r1 - $r0)}]] mV of $name apart, wider than [millivolts $crossingLimit] mV"
    }
    return [expr {$r0 + ($r1 - $r0) * $d0 / ($d0 - $d1)}]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[llength $argv] > 1} {
    fail $usage
}
set folder [lindex $argv 0]
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no folder given and SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
}

set required {v(vpwr) v(wl) v(bl) v(blb) v(q) v(qb)}
set supply {}
foreach {part data name start end held} $parts {
    set path [file join $folder $part.dat]
    set columns [readCurve $path $required ramp]

    set partSupply [supplyOf $path $columns ramp]
    if {$supply eq ""} {
        set supply $partSupply
    } elseif {abs($partSupply - $supply) > $supplyLimit} {
        fail "$part.dat was run at [millivolts $partSupply] mV, the other ramps at [millivolts $supply] mV"
    }

    set difference {}
    foreach q [dict get $columns v(q)] qb [dict get $columns v(qb)] {
        lappend difference [expr {$q - $qb}]
    }
    set ramp [dict get $columns $name]

    checkRamp $path $ramp $name $start $end $supply
    checkHeld $path $columns $held $supply
    checkState $path $difference $data $supply start
    set flip($part) [crossing $path $difference $ramp $name]
    checkState $path $difference $data $supply end
}

set trip0 $flip(trip0)
set trip1 $flip(trip1)
set margin0 [expr {$supply - $flip(wl0)}]
set margin1 [expr {$supply - $flip(wl1)}]

# Figures are printed only once every check has passed
puts "trip_mv = [millivolts [expr {min($trip0, $trip1)}]]"
puts "trip0_mv = [millivolts $trip0]"
puts "trip1_mv = [millivolts $trip1]"
puts "wl_margin_mv = [millivolts [expr {min($margin0, $margin1)}]]"
puts "wl_margin0_mv = [millivolts $margin0]"
puts "wl_margin1_mv = [millivolts $margin1]"
