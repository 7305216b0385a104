# ==============================================================================
# compare_decoder.tcl
# Word-line delay against the driver's resistance and Elmore
# ==============================================================================

# Run from the repository root. Extra arguments go to signoff sim, and
# signoff runs the measurement itself as the bench wordline.

source [file join [file dirname [info script]] decoder.tcl]

set config    signoff/wakel_array.toml
set out       build/signoff/wakel_array.sim.wordline
set corner    tt
set agreement 0.30

# The driver loads itself with its drain junctions and overlaps, taken as
# gamma times its gate capacitance W L eox / tox, with the kit's oxide
# thickness of each device in m
set gamma 1.0
set oxide 3.45e-11
array set thickness {
    nfet_01v8 4.148e-9
    pfet_01v8 4.23e-9
}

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

# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------

# The driver of one word line: the extracted devices whose gate is WLB<r>
# and which touch WL<r>, written between in, out and the rails
proc driverText {body row} {
    set text ""
    set count 0
    foreach line $body {
        set fields [words $line]
        if {![regexp -nocase {^x} [lindex $fields 0]] || [llength $fields] < 6} continue
        lassign [lrange $fields 1 4] drain gate source bulk
        if {![regexp -nocase "^wlb${row}(__\\S*)?\$" $gate]} continue
        set terminals {}
        foreach node [list $drain $source $bulk] {
            if {[regexp -nocase "^wl${row}(__\\S*)?\$" $node]} {
                lappend terminals out
            } elseif {[regexp -nocase {^vpwr(__\S*)?$} $node]} {
                lappend terminals vpwr
            } elseif {[regexp -nocase {^vgnd(__\S*)?$} $node]} {
                lappend terminals 0
            } else {
                error "a device of the driver of WL$row reaches $node"
            }
        }
        if {"out" ni [lrange $terminals 0 1]} continue
        lassign $terminals drain source bulk
        append text "xdriver$count $drain in $source $bulk [join [lrange $fields 5 end]]\n"
        set gate [gateCapacitance $fields]
        incr count
        set total [expr {$count == 1 ? $gate : $total + $gate}]
    }
    if {!$count} {
        error "the decoder holds no driver of WL$row"
    }
    return [list $text $count $total]
}

# W L eox / tox of one device line
proc gateCapacitance {fields} {
    global oxide thickness
    set model [lindex $fields 5]
    if {![regexp {__(\w+)$} $model -> kind] || ![info exists thickness($kind)]} {
        error "the driver holds a $model, whose oxide is not known here"
    }
    foreach name {w l} {
        set found [lsearch -inline -regexp [lrange $fields 6 end] "(?i)^$name=\\S+\$"]
        if {$found eq "" || ![finiteNumber [set $name [lindex [split $found =] 1]]] || [set $name] <= 0} {
            error "the driver's $model gives no $name"
        }
    }
    return [expr {$w * 1e-6 * $l * 1e-6 * $oxide / $thickness($kind)}]
}

# ------------------------------------------------------------------------------
# Measurement, under signoff
# ------------------------------------------------------------------------------

# The core's instance for the word line of row, on out, with every other
# word line low, its far end on far where given, and the decoder bench's
# starting state of every cell
proc lineInstance {text row far} {
    global core decoder
    set corePorts [subcircuitPorts $text $core]
    set nets [lmap port $corePorts {
        expr {[regexp {^WL(\d+)$} $port -> line] ? ($line == $row ? "out" : "0") : [coreNet $port]}
    }]
    set instance "xcore [join [concat $nets $far]] $core\n"
    lassign [farEnds $text] farNodes resistive
    foreach line [split [instanceText [subcircuitPorts $text $decoder] $corePorts $farNodes 0] \n] {
        if {[string match .ic* $line]} { append instance "$line\n" }
    }
    return $instance
}

# Driver resistance from a DC run of the lone driver, the word line's charge,
# the far-end delays after a step at the driver's input, and Elmore from the
# extracted network, for the last row
proc measure {} {
    global benchDir spiceInit decoder core rows gamma
    set folder  [environment SIGNOFF_DIR]
    set header  [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set text [readText $netlist]
    cd $folder
    writeText .spiceinit [string trimleft $spiceInit]
    set supply {}
    foreach line [split [readText $header] \n] {
        regexp {^\.param vdd=(\S+)$} $line -> supply
    }
    if {![finiteNumber $supply]} {
        error "$header sets no vdd"
    }
    set row [expr {$rows - 1}]
    set decoderBody [subcircuitBody $text $decoder]
    set coreBody [subcircuitBody $text $core]
    lassign [farEnds $text] farNodes resistive
    if {!$resistive} {
        error "the core has no wire resistance"
    }
    set far [dict get $farNodes $row]

    # Driver
    lassign [driverText $decoderBody $row] driver fingers driverGate
    writeText driver_dut.spice $driver
    writeText driver_dc.sp [composeDeck $benchDir/driver_dc.sp "* $decoder word-line driver" [list $header] {}]
    runSpice driver_dc.sp driver_dc.log
    readLog driver_dc.log
    foreach direction {up down} sign {1 -1} {
        set curve [readCurve driver_$direction.dat {v(out) i(vout)} sweep]
        set points [lmap out [dict get $curve v(out)] current [dict get $curve i(vout)] {list $out $current}]
        set resistance($direction) [equivalentResistance $points $supply $sign]
    }

    # Charge of the line, and the step through the driver
    writeText cells.spice [groundStatic [exposeNets $text $core [list $far]]]
    set cells [file normalize cells.spice]
    writeText wordline_cap_dut.spice [lineInstance $text $row far]
    writeText wordline_cap.sp [composeDeck $benchDir/wordline_cap.sp "* $core word-line charge" [list $header $cells] {}]
    runSpice wordline_cap.sp wordline_cap.log
    set total [lindex [logRecord wordline_cap.log capacitance 1] 0]
    writeText wordline_step_dut.spice [lineInstance $text $row far]
    writeText wordline_step.sp [composeDeck $benchDir/wordline_step.sp "* $core word line after a driver step" \
        [list $header $cells] {}]
    runSpice wordline_step.sp wordline_step.log
    lassign [logRecord wordline_step.log delays 2] rising falling

    # Elmore: the line's network with the gates' share of the measured charge
    # at their nodes, driven through the driver's resistance at the port
    lassign [netNetwork $coreBody WL$row] resistors capacitance
    set wiring [tcl::mathop::+ {*}[dict values $capacitance]]
    set gates [gateNodes $coreBody WL$row]
    set perGate [expr {($total - $wiring) / [llength $gates]}]
    if {$perGate <= 0} {
        error [format "the word line's wiring, %.2f fF, is no less than its measured charge, %.2f fF" \
            [expr {1e15 * $wiring}] [expr {1e15 * $total}]]
    }
    foreach gate $gates {
        set capacitance [addCapacitance $capacitance $gate $perGate]
    }
    set port [string toupper WL$row]
    set self [expr {$gamma * $driverGate}]
    set capacitance [addCapacitance $capacitance $port $self]
    foreach direction {up down} {
        set network [concat $resistors [list [list SOURCE $port $resistance($direction)]]]
        set hand($direction) [handDelay [dict get [elmore $network $capacitance SOURCE] [string toupper $far]]]
    }

    puts "note: the driver of WL$row has $fingers devices"
    puts [format "pull_up_ohm = %.1f" $resistance(up)]
    puts [format "pull_down_ohm = %.1f" $resistance(down)]
    puts [format "line_ff = %.3f" [expr {1e15 * $total}]]
    puts [format "wiring_ff = %.3f" [expr {1e15 * $wiring}]]
    puts [format "driver_self_ff = %.3f" [expr {1e15 * $self}]]
    puts [format "step_rise_ps = %.2f" [expr {1e12 * $rising}]]
    puts [format "step_fall_ps = %.2f" [expr {1e12 * $falling}]]
    puts [format "elmore_rise_ps = %.2f" [expr {1e12 * $hand(up)}]]
    puts [format "elmore_fall_ps = %.2f" [expr {1e12 * $hand(down)}]]
}

proc addCapacitance {caps node farads} {
    if {[dict exists $caps $node]} {
        set farads [expr {[dict get $caps $node] + $farads}]
    }
    dict set caps $node $farads
    return $caps
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {} {
    global config out corner agreement argv
    set command [list signoff sim $config wordline --corner $corner {*}$argv]

    # A log of an earlier call must never stand in for this one
    file delete -force $out
    lassign [runEchoed $command] status
    if {$status} {
        fail "signoff sim failed"
    }
    set log $out/spec/wordline/$corner/command.log
    if {[catch {
        foreach name {pull_up_ohm pull_down_ohm line_ff wiring_ff driver_self_ff step_rise_ps step_fall_ps elmore_rise_ps elmore_fall_ps} {
            set $name [readFigure $log $name]
        }
        set riseRatio [compareDelay rising [expr {$step_rise_ps * 1e-12}] [expr {$elmore_rise_ps * 1e-12}]]
        set fallRatio [compareDelay falling [expr {$step_fall_ps * 1e-12}] [expr {$elmore_fall_ps * 1e-12}]]
    } message]} {
        fail $message
    }
    puts [format "driver: %.1f ohm pulling up and %.1f ohm pulling down over the half swing at %s" \
        $pull_up_ohm $pull_down_ohm $corner]
    puts [format "word line: %.2f fF in the core, of which %.2f fF wiring, and %.2f fF of the driver's own" \
        $line_ff $wiring_ff $driver_self_ff]
    puts [format "rising: %.2f ps after a step, %.2f ps by Elmore, ratio %.3f within %.0f %%" \
        $step_rise_ps $elmore_rise_ps $riseRatio [expr {100 * $agreement}]]
    puts [format "falling: %.2f ps after a step, %.2f ps by Elmore, ratio %.3f within %.0f %%" \
        $step_fall_ps $elmore_fall_ps $fallRatio [expr {100 * $agreement}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv eq "measure"} {
        if {[catch measure message]} {
            fail $message
        }
    } else {
        main
    }
}
