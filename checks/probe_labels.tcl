# ==============================================================================
# probe_labels.tcl
# Column bench probes against the top cell's labels
# ==============================================================================

# usage: tclsh checks/probe_labels.tcl LAYOUT.mag 2|4
#
# Under a layout fault the sign-off reaches only nets labelled in the top
# cell, so every inner net that a column bench probes or sets must carry a
# label of its schematic name in the column's own layout (design review
# DR-18).

source [file join [file dirname [info script]] .. benches column.tcl]

# Names of the labels in a saved Magic layout, upper case. Only the cell's
# own labels are in its file, so subcells' labels never count.
proc topLabels {path} {
    set text [readText $path]
    if {![regexp -line {^magic$} $text] || ![regexp -line {^<< end >>$} $text]} {
        error "$path is no whole Magic layout"
    }
    set names {}
    foreach line [split $text \n] {
        if {![regexp {^[rf]label } $line]} continue
        set name [lindex [words $line] end]
        if {![regexp {^[A-Za-z_][\w\[\]]*$} $name]} {
            error "$path holds '$line', whose label name cannot be read"
        }
        lappend names [string toupper $name]
    }
    if {$names eq {}} {
        error "$path holds no label"
    }
    return [lsort -unique $names]
}

# The inner nets of the column that the benches of a mux probe or set
proc probedNets {mux} {
    set nets {}
    foreach bench {bitline colwrite} {
        set plan [plan $bench $mux]
        foreach probe [concat [probeNames $plan] [stateNames $plan]] {
            if {[regexp {^v\(xdut\.(\w+)\)$} $probe -> net]} {
                lappend nets [string toupper $net]
            }
        }
    }
    return [lsort -unique $nets]
}

proc missingLabels {labels nets} {
    return [lmap net $nets {expr {$net in $labels ? [continue] : $net}}]
}

proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh checks/probe_labels.tcl LAYOUT.mag 2|4"
    }
    lassign $arguments layout mux
    set labels [topLabels $layout]
    set nets [probedNets $mux]
    set missing [missingLabels $labels $nets]
    if {[llength $missing]} {
        error "[llength $missing] of [llength $nets] probed nets are no label of the top cell of $layout: [join [lrange $missing 0 9] {, }]"
    }
    puts "probe_labels: all [llength $nets] probed nets of the $mux:1 column benches are labelled in $layout"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts "FAIL probe_labels: $message"
        exit 1
    }
}
