# ==============================================================================
# compare_decoder.tcl
# Word-line delay against the driver's resistance and Elmore
# ==============================================================================

# Run from the repository root. Extra arguments go to signoff sim.

source [file join [file dirname [info script]] decoder.tcl]

set config    signoff/wakel_array.toml
set out       build/signoff/wakel_array.sim.decoder
set work      build/crosscheck/decoder
set corner    tt
set agreement 0.30

# ------------------------------------------------------------------------------
# Word-line network
# ------------------------------------------------------------------------------

# Resistors among the nodes of one net, as {a b ohms}, and the capacitance to
# every other net at each node, in farads. Coupling capacitance is counted as
# grounded, because the other nets hold still while a word line moves.
proc netNetwork {body net} {
    set pattern "^${net}(__\\S*)?\$"
    set resistors {}
    set capacitance [dict create]
    foreach line $body {
        set fields [words $line]
        set name [lindex $fields 0]
        if {[llength $fields] < 4 || ![regexp -nocase {^[rc]} $name]} continue
        lassign [lrange $fields 1 3] a b value
        set inA [regexp -nocase $pattern $a]
        set inB [regexp -nocase $pattern $b]
        if {!$inA && !$inB} continue
        if {![finiteNumber $value] || $value <= 0} {
            error "$name of $net has the value '$value'"
        }
        set a [string toupper $a]
        set b [string toupper $b]
        if {[string match -nocase r* $name]} {
            if {!$inA || !$inB} {
                error "$name joins $net to another net"
            }
            lappend resistors [list $a $b $value]
        } else {
            if {$inA && $inB} continue
            set node [expr {$inA ? $a : $b}]
            if {![dict exists $capacitance $node]} { dict set capacitance $node 0.0 }
            dict set capacitance $node [expr {[dict get $capacitance $node] + $value}]
        }
    }
    if {![llength $resistors]} {
        error "the netlist holds no wire resistance on $net"
    }
    return [list $resistors $capacitance]
}

# Gate nodes of the devices on a net
proc gateNodes {body net} {
    set nodes {}
    foreach line $body {
        set fields [words $line]
        if {![regexp -nocase {^[xm]} [lindex $fields 0]] || [llength $fields] < 6} continue
        set gate [lindex $fields 2]
        if {[regexp -nocase "^${net}(__\\S*)?\$" $gate]} {
            lappend nodes [string toupper $gate]
        }
    }
    return $nodes
}

# Elmore delay of every node of an RC network driven from an ideal source
# through the resistors: tau = G^-1 C, with G the conductance matrix of the
# nodes and the source held at ground. It equals the sum over the path of R
# times the capacitance beyond it on a tree, and holds for a mesh too.
proc elmore {resistors capacitance source} {
    set nodes {}
    foreach resistor $resistors {
        foreach node [lrange $resistor 0 1] {
            if {$node ne $source && $node ni $nodes} { lappend nodes $node }
        }
    }
    dict for {node value} $capacitance {
        if {$node ni $nodes} {
            error "capacitance at $node, which no resistor reaches"
        }
    }
    set count [llength $nodes]
    set index [dict create]
    foreach node $nodes position [lsearch -all $nodes *] { dict set index $node $position }

    # G augmented with C as its last column
    set matrix {}
    for {set row 0} {$row < $count} {incr row} {
        set line [lrepeat [expr {$count + 1}] 0.0]
        set node [lindex $nodes $row]
        if {[dict exists $capacitance $node]} { lset line $count [dict get $capacitance $node] }
        lappend matrix $line
    }
    set grounded 0
    foreach resistor $resistors {
        lassign $resistor a b ohms
        set g [expr {1.0 / $ohms}]
        foreach here [list $a $b] there [list $b $a] {
            if {$here eq $source} continue
            set i [dict get $index $here]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {$there eq $source} {
                set grounded 1
            } else {
                set j [dict get $index $there]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            }
        }
    }
    if {!$grounded} {
        error "no resistor reaches the source $source"
    }

    # Gaussian elimination with partial pivoting
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} { set pivot $row }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-30} {
            error "node [lindex $nodes $column] has no path to the source"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set top [lindex $matrix $column]
        set lead [lindex $top $column]
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            if {$factor == 0} continue
            set line [lindex $matrix $row]
            for {set k $column} {$k <= $count} {incr k} {
                lset line $k [expr {[lindex $line $k] - $factor * [lindex $top $k]}]
            }
            lset matrix $row $line
        }
    }
    set tau [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $count]
        for {set k [expr {$row + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $tau $k]}]
        }
        lset tau $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    set result [dict create]
    foreach node $nodes value $tau { dict set result $node $value }
    return $result
}

# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

# Equivalent resistance of a driver over the half swing, from a DC sweep of
# its output: the mean of the voltage across the conducting device over its
# current, between the rail and half the supply. Each point is {vout amperes}
# with the current flowing out of the output.
proc equivalentResistance {points supply direction} {
    set half [expr {$supply / 2}]
    set samples {}
    foreach point $points {
        lassign $point out current
        if {$direction > 0} {
            if {$out > $half + 1e-9} continue
            set across [expr {$supply - $out}]
            set flowing $current
        } else {
            if {$out < $half - 1e-9} continue
            set across $out
            set flowing [expr {-$current}]
        }
        if {$flowing <= 0} {
            error [format "the driver carries %.3g A the wrong way at %.3f V" $current $out]
        }
        lappend samples [expr {$across / $flowing}]
    }
    if {[llength $samples] < 10} {
        error "the sweep holds [llength $samples] points over the half swing, too few"
    }
    return [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# 50 % delay of a step through the network, ln 2 times the Elmore constant
proc handDelay {tau} {
    return [expr {log(2) * $tau}]
}

proc compareDelay {edge simulated hand} {
    global agreement
    set ratio [expr {$simulated / $hand}]
    if {abs($ratio - 1) > $agreement} {
        error [format "the %s delay is %.2f ps in the bench and %.2f ps by Elmore, %.1f %% apart, more than %.0f %%" \
            $edge [expr {$simulated * 1e12}] [expr {$hand * 1e12}] [expr {100 * abs($ratio - 1)}] [expr {100 * $agreement}]]
    }
    return $ratio
}
