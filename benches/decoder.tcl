# ==============================================================================
# decoder.tcl
# Row decoder bench on the word lines of the core
# ==============================================================================

source [file join [file dirname [info script]] wrdata.tcl]

set usage "usage: tclsh benches/decoder.tcl"

set benchDir [file dirname [file normalize [info script]]]

set decoder wakel_row_decoder
set core    wakel_core16x16
set rows    16
set columns 16

# A word line other than the addressed one may not pass lowFraction of the
# supply in a cycle, and the addressed one must reach highFraction
set lowFraction  0.1
set highFraction 0.9

# A cell holds data while |Q - QB| is at least this fraction of vdd
set holdFraction 0.5

# The supply may not move along the traces by more than this, in V
set supplyLimit 1e-6

# ------------------------------------------------------------------------------
# Core netlist
# ------------------------------------------------------------------------------

# The far end of each word line: the gate node of the access device on the
# last column's bit line, which lies at the core's right edge. In a netlist
# without wire resistance the word line is one node, its port.
proc farEnds {text} {
    global core rows columns
    set last [expr {$columns - 1}]
    set ends [dict create]
    foreach line [subcircuitBody $text $core] {
        set fields [words $line]
        if {![regexp -nocase {^[xm]} [lindex $fields 0]] || [llength $fields] < 6} continue
        if {![string match -nocase *nfet_01v8 [lindex $fields 5]]} continue
        lassign [lrange $fields 1 3] drain gate source
        if {![regexp -nocase {^wl(\d+)(__\S*)?$} $gate -> row]} continue
        if {![regexp -nocase "^bl${last}(__\\S*)?\$" $drain] && ![regexp -nocase "^bl${last}(__\\S*)?\$" $source]} continue
        if {[dict exists $ends $row]} {
            error "two access devices of row $row touch BL$last"
        }
        dict set ends $row [string toupper $gate]
    }
    if {[dict size $ends] == 0} {
        for {set row 0} {$row < $rows} {incr row} { dict set ends $row WL$row }
        return [list $ends 0]
    }
    set ordered [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        if {![dict exists $ends $row]} {
            error "no access device of row $row touches BL$last in the core"
        }
        if {[string equal -nocase [dict get $ends $row] WL$row]} {
            error "the far end of WL$row is its port, in a core with wire resistance"
        }
        dict set ordered $row [dict get $ends $row]
    }
    return [list $ordered 1]
}

# Every coupling capacitor of the core that does not join two word lines is
# split into one to ground at each end. The core's other nets stay nearly
# still in this bench, so the split moved no figure by more than 1 % at tt,
# and it lets the solver factor the core many times faster.
proc groundStatic {text} {
    global core
    set lines [split $text \n]
    set result {}
    set inside 0
    set split 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$core\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
        set fields [words $line]
        if {$inside && [regexp -nocase {^c} [lindex $fields 0]] && [llength $fields] == 4} {
            lassign $fields name a b value
            if {![regexp -nocase {^wl\d+(__|$)} $a] || ![regexp -nocase {^wl\d+(__|$)} $b]} {
                lappend result "${name}a $a 0 $value" "${name}b $b 0 $value"
                incr split
                continue
            }
        }
        lappend result $line
    }
    if {!$split} {
        error "the core holds no coupling capacitor other than between word lines"
    }
    return [join $result \n]
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

proc decoderNet {port} {
    set name [string toupper $port]
    if {[regexp {^ADDR[1-4]$} $name] || $name eq "WLEN"} { return [string tolower $name] }
    if {[regexp {^WL(\d+)$} $name -> row]} { return wl$row }
    switch $name {
        VPWR { return vpwr }
        VGND { return 0 }
    }
    error "the decoder has a port $port that the bench does not drive"
}

# Bit lines at the supply, the pull-down rails and the substrate at ground
proc coreNet {port} {
    set name [string toupper $port]
    if {[regexp {^BLB?\d+$} $name]} { return vpwr }
    if {[regexp {^WL(\d+)$} $name -> row]} { return wl$row }
    switch $name {
        VPWR  { return vpwr }
        VPB   { return vpwr }
        VGNDV { return 0 }
        VNB   { return 0 }
    }
    error "the core has a port $port that the bench does not drive"
}

proc instanceText {decoderPorts corePorts farNodes resistive} {
    global decoder core rows columns lowFraction
    set decoderNets [lmap port $decoderPorts {decoderNet $port}]
    set coreNets [lmap port $corePorts {coreNet $port}]
    foreach required {addr1 addr2 addr3 addr4 wlen vpwr} {
        if {$required ni $decoderNets} {
            error "$decoder has no port that the bench drives as $required"
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        if {"wl$row" ni $decoderNets || "wl$row" ni $coreNets} {
            error "WL$row is not a port of both the decoder and the core"
        }
    }
    set extra {}
    if {$resistive} {
        for {set row 0} {$row < $rows} {incr row} { lappend extra far$row }
    }
    set text "xdecoder [join $decoderNets] $decoder\n"
    append text "xcore [join [concat $coreNets $extra]] $core\n"
    set terms {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend terms "(v(wl$row) > {$lowFraction * vdd} ? 1 : 0)"
    }
    append text "braised raised 0 V = [join $terms { + }]\n"
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set high [expr {[cellData $row $column] ? "{vdd}" : "0"}]
            set low [expr {[cellData $row $column] ? "0" : "{vdd}"}]
            append text ".ic v(xcore.q${row}_$column)=$high v(xcore.qb${row}_$column)=$low\n"
        }
    }
    return $text
}

# Near and far end of every word line, the enable and the storage nodes
proc probeNames {resistive} {
    global rows columns
    set probes {v(vpwr) v(wlen) v(addr1) v(addr2) v(addr3) v(addr4)}
    for {set row 0} {$row < $rows} {incr row} {
        lappend probes v(wl$row)
        if {$resistive} { lappend probes v(far$row) }
    }
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend probes v(xcore.q${row}_$column) v(xcore.qb${row}_$column)
        }
    }
    return $probes
}

proc farName {row resistive} {
    return [expr {$resistive ? "v(far$row)" : "v(wl$row)"}]
}

# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

# "cycles A0 TCYCLE TEND" and "end LAST" from the log, as the start of each
# cycle and the end of the plan, and the time at which the run ended
proc runTimes {path} {
    global rows
    set found [dict create cycles [logRecord $path cycles 3] end [logRecord $path end 1]]
    lassign [dict get $found cycles] start period planned
    if {$period <= 0 || $planned < $start + $rows * $period * (1 - 1e-9)} {
        error "$path gives cycles of $period s from $start s to $planned s, too short for $rows addresses"
    }
    set last [dict get $found end]
    if {$last <= $start || $last > $planned * (1 + 1e-9)} {
        error "$path ends its run at $last s, outside its plan of $start to $planned s"
    }
    set starts {}
    for {set cycle 0} {$cycle <= $rows} {incr cycle} {
        lappend starts [expr {$start + $cycle * $period}]
    }
    return [list $starts $last]
}

# Greatest value of a trace within [from, to], the ends interpolated
proc peak {times values from to} {
    set greatest [expr {max([valueAt $times $values $from], [valueAt $times $values $to])}]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            set greatest [expr {max($greatest, $value)}]
        }
    }
    return $greatest
}

# Addresses whose cycle raises another word line above lowFraction at either
# end, or leaves its own far end under highFraction. A run that stopped early
# is judged up to its end, and the addresses after it are not run.
proc addressErrors {traces starts supply resistive} {
    global rows lowFraction highFraction
    set times [trace $traces time]
    set last [lindex $times end]
    set errors {}
    for {set address 0} {$address < $rows} {incr address} {
        set from [lindex $starts $address]
        if {$from >= $last} break
        set to [expr {min([lindex $starts [expr {$address + 1}]], $last)}]
        set faults {}
        for {set row 0} {$row < $rows} {incr row} {
            set names [list v(wl$row)]
            if {$resistive} { lappend names v(far$row) }
            if {$row == $address} {
                set reached [peak $times [trace $traces [farName $row $resistive]] $from $to]
                if {$reached < $highFraction * $supply} {
                    lappend faults [format "%s reaches only %.1f mV" [farName $row $resistive] [expr {1e3 * $reached}]]
                }
                continue
            }
            foreach name $names {
                set reached [peak $times [trace $traces $name] $from $to]
                if {$reached > $lowFraction * $supply} {
                    lappend faults [format "%s reaches %.1f mV" $name [expr {1e3 * $reached}]]
                }
            }
        }
        if {[llength $faults]} {
            dict set errors $address $faults
        }
    }
    return $errors
}

# As crossing, but on the parabola through the two points around the
# crossing and the next one (the previous at the end of the trace), which
# reads the rounded far end's edges closer to a finer time step than the
# chord does
proc smoothCrossing {times values level direction from} {
    set count [llength $times]
    set previousTime ""
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time >= $from && $previousTime ne ""} {
            set before [expr {([lindex $values [expr {$index - 1}]] - $level) * $direction}]
            set after [expr {([lindex $values $index] - $level) * $direction}]
            if {$before < 0 && $after >= 0} {
                set third [expr {$index + 1 < $count ? $index + 1 : $index - 2}]
                if {$third < 0} {
                    return [crossing $times $values $level $direction $from]
                }
                set points [lsort -integer [list [expr {$index - 1}] $index $third]]
                lassign [lmap point $points {lindex $times $point}] ta tb tc
                lassign [lmap point $points {lindex $values $point}] va vb vc
                set low $previousTime
                set high $time
                for {set step 0} {$step < 40} {incr step} {
                    set middle [expr {($low + $high) / 2}]
                    set value [expr {$va * ($middle - $tb) * ($middle - $tc) / (($ta - $tb) * ($ta - $tc)) \
                                   + $vb * ($middle - $ta) * ($middle - $tc) / (($tb - $ta) * ($tb - $tc)) \
                                   + $vc * ($middle - $ta) * ($middle - $tb) / (($tc - $ta) * ($tc - $tb))}]
                    if {($value - $level) * $direction < 0} {
                        set low $middle
                    } else {
                        set high $middle
                    }
                }
                return [expr {($low + $high) / 2}]
            }
        }
        set previousTime $time
    }
    return ""
}

# Delays from WLEN at 50 % to the far end at 50 %, rising and falling, and
# the far end's 10 to 90 % rise and fall, for each address whose word line
# swings within its cycle
proc edgeTimes {traces starts supply resistive} {
    global rows
    set times [trace $traces time]
    set enable [trace $traces v(wlen)]
    set half [expr {$supply / 2}]
    set low [expr {0.1 * $supply}]
    set high [expr {0.9 * $supply}]
    set result {}
    for {set address 0} {$address < $rows} {incr address} {
        set from [lindex $starts $address]
        set to [lindex $starts [expr {$address + 1}]]
        if {$to > [lindex $times end]} break
        set far [trace $traces [farName $address $resistive]]
        set enableRise [crossing $times $enable $half 1 $from]
        set enableFall [crossing $times $enable $half -1 $from]
        if {$enableRise eq "" || $enableFall eq "" || $enableFall >= $to} {
            error [format "WLEN does not pulse in the cycle of address %d at %.1f ps" $address [expr {1e12 * $from}]]
        }
        set times50 {}
        foreach {level direction after} [list $half 1 $from $low 1 $from $high 1 $from \
                                              $half -1 $enableFall $high -1 $enableFall $low -1 $enableFall] {
            set time [smoothCrossing $times $far $level $direction $after]
            if {$time eq "" || $time >= $to} {
                set times50 {}
                break
            }
            lappend times50 $time
        }
        if {![llength $times50]} continue
        lassign $times50 rise50 rise10 rise90 fall50 fall90 fall10
        lappend result [dict create address $address delay [expr {$rise50 - $enableRise}] \
            delayFall [expr {$fall50 - $enableFall}] rise [expr {$rise90 - $rise10}] fall [expr {$fall10 - $fall90}]]
    }
    return $result
}

# Every cell must hold its checkerboard data at the start and at the end
proc checkCells {traces supply} {
    global rows columns holdFraction
    set times [trace $traces time]
    foreach at [list [lindex $times 0] [lindex $times end]] check {start end} {
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set split [expr {[valueAt $times [trace $traces v(xcore.q${row}_$column)] $at] \
                               - [valueAt $times [trace $traces v(xcore.qb${row}_$column)] $at]}]
                if {abs($split) < $holdFraction * $supply || ($split > 0) != [cellData $row $column]} {
                    error [format "the cell of row %d, column %d has Q - QB = %.1f mV at the %s, against its data %d" \
                        $row $column [expr {1e3 * $split}] $check [cellData $row $column]]
                }
            }
        }
    }
}

# Word lines above lowFraction at the last point of the traces
proc raisedAtEnd {traces supply} {
    global rows lowFraction
    set raised {}
    for {set row 0} {$row < $rows} {incr row} {
        if {[lindex [trace $traces v(wl$row)] end] > $lowFraction * $supply} { lappend raised WL$row }
    }
    return $raised
}

proc greatest {edges key} {
    return [tcl::mathfunc::max {*}[lmap edge $edges {dict get $edge $key}]]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {} {
    global benchDir spiceInit decoder core rows
    set folder  [environment SIGNOFF_DIR]
    set header  [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set text [readText $netlist]
    cd $folder

    lassign [farEnds $text] farNodes resistive
    if {$resistive} {
        set text [groundStatic [exposeNets $text $core [dict values $farNodes]]]
    } else {
        puts "note: the core has no wire resistance, so each word line's far end is its port"
    }
    writeText decoder_cells.spice $text
    set decoderPorts [subcircuitPorts $text $decoder]
    set corePorts [lrange [subcircuitPorts $text $core] 0 end-[expr {$resistive ? $rows : 0}]]

    set init [string trimleft $spiceInit]
    append init "set probes = ( [join [probeNames $resistive]] )\n"
    writeText .spiceinit $init
    writeText decoder_dut.spice [instanceText $decoderPorts $corePorts $farNodes $resistive]
    writeText decoder.sp [composeDeck $benchDir/decoder.sp "* $decoder on $core" \
        [list $header [file normalize decoder_cells.spice]] {}]
    runSpice decoder.sp decoder.log
    printFigures $resistive
}

# Figures of a finished run in the current folder, all found before any is
# printed
proc printFigures {resistive} {
    global rows
    lassign [runTimes decoder.log] starts last
    set traces [readCurve decoder.dat [probeNames $resistive] "transient"]
    set supply [supplyOf decoder.dat $traces "transient"]
    set times [trace $traces time]
    # The log prints the end time to six digits
    if {abs([lindex $times end] - $last) > 1e-5 * $last} {
        error "decoder.dat ends at [lindex $times end] s, where the log ends the run at $last s"
    }
    set stopped [expr {$last < [lindex $starts end] * (1 - 1e-9)}]
    if {$stopped} {
        set raised [raisedAtEnd $traces $supply]
        if {[llength $raised] < 2} {
            error [format "the run ends at %.1f ps, before its plan, with [llength $raised] word lines raised" [expr {1e12 * $last}]]
        }
    }
    checkCells $traces $supply
    set errors [addressErrors $traces $starts $supply $resistive]
    set edges [edgeTimes $traces $starts $supply $resistive]

    if {$stopped} {
        puts [format "note: the run stops at %.1f ps with %s raised together, so the addresses after it are not run and errors is a lower bound" \
            [expr {1e12 * $last}] [join $raised " and "]]
    }
    dict for {address faults} $errors {
        puts "note: address $address: [join $faults {, }]"
    }
    puts "errors = [dict size $errors]"
    if {[llength $edges] < $rows} {
        puts "note: the times are of [llength $edges] addresses, because the others do not swing their word line within the cycle or are not run"
    }
    if {[llength $edges]} {
        puts [format "delay_ps = %.2f" [expr {1e12 * [greatest $edges delay]}]]
        puts [format "delay_fall_ps = %.2f" [expr {1e12 * [greatest $edges delayFall]}]]
        puts [format "rise_ps = %.2f" [expr {1e12 * [greatest $edges rise]}]]
        puts [format "fall_ps = %.2f" [expr {1e12 * [greatest $edges fall]}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        fail $usage
    }
    if {[catch main message]} {
        fail $message
    }
}
