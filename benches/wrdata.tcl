# ==============================================================================
# wrdata.tcl
# Reading of ngspice wrdata curves for the reductions
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

proc millivolts {value} {
    return [format %.3f [expr {$value * 1e3}]]
}

# ------------------------------------------------------------------------------
# Curve files
# ------------------------------------------------------------------------------

# A curve file is written by ngspice wrdata with wr_singlescale and
# wr_vecnames: one line of vector names, then one row of numbers per point
# of the sweep or ramp named by span. Lines that start with # are comments.
proc readCurve {path required span} {
    if {![file isfile $path]} {
        fail "[file tail $path] is missing from [file dirname $path]"
    }
    set text [readText $path]

    set names {}
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} continue
        if {[llength $names] == 0} {
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$path line $lineNumber has [llength $fields] fields where the header names [llength $names]"
        }
        foreach field $fields {
            if {![finiteNumber $field]} {
                fail "$path line $lineNumber holds '$field', which is not a finite number"
            }
        }
        lappend rows $fields
    }

    if {[llength $names] == 0} {
        fail "$path is empty"
    }
    foreach name $required {
        if {$name ni $names} {
            fail "$path has no column $name (its header is: $names)"
        }
    }
    if {[llength $rows] < 3} {
        fail "$path holds [llength $rows] rows, too few for a $span"
    }

    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach row $rows {
        foreach name $names field $row {
            dict lappend columns $name $field
        }
    }
    return $columns
}

# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

proc supplyOf {path columns span} {
    global supplyLimit
    set values [dict get $columns v(vpwr)]
    set supply [lindex $values 0]
    foreach value $values {
        if {abs($value - $supply) > $supplyLimit} {
            fail "$path: v(vpwr) moves during the $span ([millivolts $supply] mV and [millivolts $value] mV)"
        }
    }
    if {$supply <= 0} {
        fail "$path: v(vpwr) is [millivolts $supply] mV"
    }
    return $supply
}

# ------------------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------------------

# First time at or after from where the trace crosses level in the given
# direction (1 rising, -1 falling), interpolated; "" when it never does
proc crossing {times values level direction from} {
    set previousTime ""
    foreach time $times value $values {
        if {$time >= $from && $previousTime ne ""} {
            set before [expr {($previousValue - $level) * $direction}]
            set after [expr {($value - $level) * $direction}]
            if {$before < 0 && $after >= 0} {
                return [expr {$previousTime + ($time - $previousTime) * $before / ($before - $after)}]
            }
        }
        set previousTime $time
        set previousValue $value
    }
    return ""
}

proc valueAt {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error [format "the traces end before %.1f ps" [expr {$at * 1e12}]]
    }
    set previousTime ""
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previousTime eq "" || $time == $previousTime} {
                return $value
            }
            return [expr {$previousValue + ($value - $previousValue) * ($at - $previousTime) / ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
}

proc trace {columns name} {
    if {![dict exists $columns $name]} {
        error "the traces hold no $name"
    }
    return [dict get $columns $name]
}
